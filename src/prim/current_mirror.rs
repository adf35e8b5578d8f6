// ----------------------------------------------------------------------------
// current_mirror.rs    common-centroid 1:N current mirror with end dummies
// ----------------------------------------------------------------------------

use crate::cell::{Cell, Direction, Mos};
use crate::device::mos::Stack;
use crate::kit::{Kit, MosKind};
use crate::route::{self, Row};
use crate::{Error, Result};

// The reference device is diode connected, so its drain is the gate net of
// both devices.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MirrorNets {
    pub reference: String,
    pub output:    String,
    pub source:    String,
    pub body:      String,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CurrentMirror {
    pub kind: MosKind,
    pub finger_width: i64,
    pub length: i64,
    pub fingers: u32,
    pub ratio: u32,
    pub nets: MirrorNets,
}

impl CurrentMirror {
    // drain-sharing pairs of each device
    fn pairs(&self) -> (u32, u32) {
        let reference = self.fingers / 2;
        (reference, self.ratio * reference)
    }

    pub fn check(&self) -> Result<()> {
        let fail = |reason: &str| Error::Fingers { fingers: self.fingers, ratio: self.ratio, reason: reason.into() };
        if self.ratio == 0 {
            return Err(fail("the ratio must be 1:1 or more"));
        }
        if self.fingers == 0 || !self.fingers.is_multiple_of(2) {
            return Err(fail("a unit needs an even number of fingers, so that they form whole drain-sharing pairs"));
        }
        let (reference, output) = self.pairs();
        if (reference + output).is_multiple_of(2) && !reference.is_multiple_of(2) {
            return Err(fail(
                "an even count of pairs cannot centre an odd count of reference pairs, so at an odd ratio the fingers must be a multiple of 4",
            ));
        }
        Ok(())
    }

    pub fn devices(&self) -> Vec<Mos> {
        let nets = &self.nets;
        let make = |name: &str, drain: &str, gate: &str, fingers: u32, units: u32| Mos {
            name: name.into(),
            kind: self.kind,
            drain: drain.into(),
            gate: gate.into(),
            source: nets.source.clone(),
            body: nets.body.clone(),
            finger_width: self.finger_width,
            length: self.length,
            fingers,
            units,
            junctions: None,
        };
        vec![
            make("MREF", &nets.reference, &nets.reference, self.fingers, 1),
            make("MOUT", &nets.output, &nets.reference, self.fingers, self.ratio),
            make("MDUMMY", &nets.source, &nets.body, 1, 2),
        ]
    }

    // Drain of each finger pair from left to right. The reference pairs are
    // spread evenly over the left half and the right half is its mirror
    // image, with the odd pair of an odd row at the centre.
    pub fn drains(&self) -> Result<Vec<String>> {
        self.check()?;
        let nets = &self.nets;
        let (reference, output) = self.pairs();
        let total = (reference + output) as usize;
        let half = total / 2;
        let spread = (reference / 2) as usize;
        let mut left = vec![nets.output.clone(); half];
        for index in 0..spread {
            left[(2 * index + 1) * half / (2 * spread)] = nets.reference.clone();
        }
        let mut drains = left.clone();
        if total % 2 == 1 {
            drains.push(nets.reference.clone());
        }
        drains.extend(left.into_iter().rev());
        Ok(drains)
    }

    pub fn stack(&self) -> Result<Stack> {
        let nets = &self.nets;
        let pairs = self.drains()?.into_iter().map(|drain| (nets.reference.clone(), nets.reference.clone(), drain)).collect();
        Ok(Stack::drain_sharing(self.kind, self.finger_width, self.length, &nets.source, &nets.body, pairs))
    }

    pub fn row(&self) -> Result<Row> {
        Ok(Row { kind: self.kind, stacks: vec![self.stack()?], ring_net: self.nets.body.clone() })
    }
}

// ============================================================================
// Test cells
// ============================================================================

pub fn test_mirror(kind: MosKind, ratio: u32, fingers: u32) -> CurrentMirror {
    let supply = if kind == MosKind::N { "vss" } else { "vdd" };
    CurrentMirror {
        kind,
        finger_width: 1000,
        length: 500,
        fingers,
        ratio,
        nets: MirrorNets {
            reference: "ref".into(),
            output:    "out".into(),
            source:    supply.into(),
            body:      supply.into(),
        },
    }
}

pub fn test_cell(kit: &dyn Kit, name: &str, mirror: &CurrentMirror) -> Result<Cell> {
    let mut cell = Cell::new(name);
    let nets = &mirror.nets;
    let supply = if mirror.kind == MosKind::N { Direction::Ground } else { Direction::Supply };
    cell.port(&nets.reference, Direction::Input);
    cell.port(&nets.output, Direction::Output);
    if nets.source != nets.body {
        cell.port(&nets.source, Direction::Inout);
    }
    cell.port(&nets.body, supply);
    let row = mirror.row()?;
    cell.devices = mirror.devices();
    route::assemble(&mut cell, kit, &[row])?;
    Ok(cell)
}
