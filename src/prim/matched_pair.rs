// ----------------------------------------------------------------------------
// matched_pair.rs    ABBA common-centroid pair with end dummies
// ----------------------------------------------------------------------------

use crate::cell::{Cell, Direction, Mos};
use crate::device::mos::Stack;
use crate::kit::{Kit, MosKind};
use crate::route::{self, Row};
use crate::{Error, Result};

// Two differential inputs share the drains and the source. The first input has
// one unit a side, the second has ratio units a side.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PairNets {
    pub first_p:  String,
    pub first_n:  String,
    pub second_p: String,
    pub second_n: String,
    pub drain_p:  String,
    pub drain_n:  String,
    pub source:   String,
    pub body:     String,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MatchedPair {
    pub kind: MosKind,
    pub finger_width: i64,
    pub length: i64,
    pub fingers: u32,
    pub ratio: u32,
    pub nets: PairNets,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    P,
    N,
}

impl MatchedPair {
    pub fn check(&self) -> Result<()> {
        let fail = |reason: &str| Error::Fingers { fingers: self.fingers, ratio: self.ratio, reason: reason.into() };
        if self.ratio == 0 {
            return Err(fail("the ratio must be 1:1 or more"));
        }
        if self.fingers == 0 || !self.fingers.is_multiple_of(2) {
            return Err(fail("a unit needs an even number of fingers, half on each side of the centre"));
        }
        if !((1 + self.ratio) * self.fingers / 2).is_multiple_of(2) {
            return Err(fail("each half of the row must hold whole drain-sharing finger pairs, so (1 + N) x fingers must be a multiple of 4"));
        }
        Ok(())
    }

    pub fn devices(&self) -> Vec<Mos> {
        let nets = &self.nets;
        let make = |name: &str, drain: &str, gate: &str, source: &str, fingers: u32, units: u32| Mos {
            name: name.into(),
            kind: self.kind,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            body: nets.body.clone(),
            finger_width: self.finger_width,
            length: self.length,
            fingers,
            units,
            junctions: None,
        };
        vec![
            make("MFP", &nets.drain_p, &nets.first_p, &nets.source, self.fingers, 1),
            make("MFN", &nets.drain_n, &nets.first_n, &nets.source, self.fingers, 1),
            make("MSP", &nets.drain_p, &nets.second_p, &nets.source, self.fingers, self.ratio),
            make("MSN", &nets.drain_n, &nets.second_n, &nets.source, self.fingers, self.ratio),
            make("MDUMMY", &nets.source, &nets.body, &nets.source, 1, 2),
        ]
    }

    // Finger gates of the left half, in drain-sharing pairs that alternate
    // between the two drains. The right half is its mirror image, so every
    // device has its centroid at the centre of the row.
    fn left_half(&self) -> Vec<(String, String, Side)> {
        let nets = &self.nets;
        let half = (self.fingers / 2) as usize;
        let side = |first: &str, second: &str, which: Side| -> Vec<(String, String, Side)> {
            let mut gates = vec![second.to_string(); half * self.ratio as usize];
            gates.extend(vec![first.to_string(); half]);
            gates.chunks(2).map(|pair| (pair[0].clone(), pair[1].clone(), which)).collect()
        };
        let p = side(&nets.first_p, &nets.second_p, Side::P);
        let n = side(&nets.first_n, &nets.second_n, Side::N);
        p.into_iter().zip(n).flat_map(|(a, b)| [a, b]).collect()
    }

    pub fn stack(&self) -> Result<Stack> {
        self.check()?;
        let nets = &self.nets;
        let left = self.left_half();
        let mut cells = left.clone();
        cells.extend(left.iter().rev().map(|(a, b, side)| (b.clone(), a.clone(), *side)));
        let pairs = cells
            .into_iter()
            .map(|(a, b, side)| {
                let drain = match side {
                    Side::P => nets.drain_p.clone(),
                    Side::N => nets.drain_n.clone(),
                };
                (a, b, drain)
            })
            .collect();
        Ok(Stack::drain_sharing(self.kind, self.finger_width, self.length, &nets.source, &nets.body, pairs))
    }

    pub fn row(&self) -> Result<Row> {
        Ok(Row { kind: self.kind, stacks: vec![self.stack()?], ring_net: self.nets.body.clone() })
    }
}

// ============================================================================
// Test cell
// ============================================================================

pub fn test_pair(ratio: u32, fingers: u32) -> MatchedPair {
    MatchedPair {
        kind: MosKind::N,
        finger_width: 1000,
        length: 150,
        fingers,
        ratio,
        nets: PairNets {
            first_p:  "g1p".into(),
            first_n:  "g1n".into(),
            second_p: "g2p".into(),
            second_n: "g2n".into(),
            drain_p:  "dp".into(),
            drain_n:  "dn".into(),
            source:   "s".into(),
            body:     "vss".into(),
        },
    }
}

pub fn test_cell(kit: &dyn Kit, name: &str, pair: &MatchedPair) -> Result<Cell> {
    let mut cell = Cell::new(name);
    let nets = &pair.nets;
    for (net, direction) in [
        (&nets.first_p, Direction::Input),
        (&nets.first_n, Direction::Input),
        (&nets.second_p, Direction::Input),
        (&nets.second_n, Direction::Input),
        (&nets.drain_p, Direction::Output),
        (&nets.drain_n, Direction::Output),
        (&nets.source, Direction::Inout),
        (&nets.body, Direction::Ground),
    ] {
        cell.port(net, direction);
    }
    cell.pair(&nets.drain_p, &nets.drain_n);
    cell.pair(&nets.first_p, &nets.first_n);
    cell.pair(&nets.second_p, &nets.second_n);
    let row = pair.row()?;
    cell.devices = pair.devices();
    route::assemble(&mut cell, kit, &[row])?;
    Ok(cell)
}
