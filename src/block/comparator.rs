// ----------------------------------------------------------------------------
// comparator.rs    four-input StrongARM latch with its clock buffer
// ----------------------------------------------------------------------------

use crate::cell::{Cell, Direction, Mos};
use crate::device::mos::Stack;
use crate::kit::{Kit, MosKind};
use crate::prim::matched_pair::{MatchedPair, PairNets};
use crate::route::{self, Row};
use crate::{Error, Result};

// ============================================================================
// Sizes
// ============================================================================

// Every size of the comparator lives here, in nanometres. A device is
// (finger width, length, fingers).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Sizes {
    pub input_finger:  i64,
    pub input_length:  i64,
    pub input_fingers: u32,
    pub ratio:         u32,
    pub tail:          (i64, i64, u32),
    pub latch_n:       (i64, i64, u32),
    pub latch_p:       (i64, i64, u32),
    pub reset:         (i64, i64, u32),
    pub output_n:      (i64, i64, u32),
    pub output_p:      (i64, i64, u32),
    pub clock_n:       (i64, i64, u32),
    pub clock_p:       (i64, i64, u32),
    pub driver_n:      (i64, i64, u32),
    pub driver_p:      (i64, i64, u32),
}

pub fn first_cut() -> Sizes {
    Sizes {
        input_finger:  1000,
        input_length:  500,
        input_fingers: 4,
        ratio:         4,
        tail:          (1000, 150, 8),
        latch_n:       (1000, 150, 2),
        latch_p:       (1000, 150, 2),
        reset:         (1000, 150, 1),
        output_n:      (1000, 150, 1),
        output_p:      (1000, 150, 2),
        clock_n:       (1000, 150, 2),
        clock_p:       (1000, 150, 4),
        driver_n:      (1000, 150, 2),
        driver_p:      (1000, 150, 4),
    }
}

// ============================================================================
// Description
// ============================================================================

struct Part {
    device: Mos,
    stack: Stack,
}

impl Part {
    fn mirrored(mut self) -> Part {
        self.stack = self.stack.mirrored();
        self
    }

    // Two units of half the fingers each, one at each end of the row.
    fn halved(mut self) -> Result<Part> {
        if self.device.fingers == 0 || !self.device.fingers.is_multiple_of(2) {
            return Err(Error::Invalid(format!(
                "{} is split between the two ends of its row, so its {} fingers must be an even count",
                self.device.name, self.device.fingers
            )));
        }
        let fingers = self.device.fingers / 2;
        self.device.fingers = fingers;
        self.device.units = 2;
        self.stack.gates.truncate(fingers as usize);
        self.stack.diffusions.truncate(fingers as usize + 1);
        Ok(self)
    }
}

fn part(name: &str, kind: MosKind, drain: &str, gate: &str, source: &str, size: (i64, i64, u32)) -> Part {
    let (finger_width, length, fingers) = size;
    let body = if kind == MosKind::N { "vss" } else { "vdd" };
    let diffusions = (0..=fingers).map(|index| if index % 2 == 0 { source } else { drain }.to_string()).collect();
    Part {
        device: Mos {
            name: name.into(),
            kind,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            body: body.into(),
            finger_width,
            length,
            fingers,
            units: 1,
            junctions: None,
        },
        stack: Stack { kind, finger_width, length, gates: vec![gate.to_string(); fingers as usize], diffusions },
    }
}

pub fn input_pair(sizes: &Sizes) -> MatchedPair {
    MatchedPair {
        kind: MosKind::N,
        finger_width: sizes.input_finger,
        length: sizes.input_length,
        fingers: sizes.input_fingers,
        ratio: sizes.ratio,
        nets: PairNets {
            first_p:  "vsp".into(),
            first_n:  "vsn".into(),
            second_p: "vip".into(),
            second_n: "vin".into(),
            drain_p:  "p".into(),
            drain_n:  "q".into(),
            source:   "tail".into(),
            body:     "vss".into(),
        },
    }
}

// Node lp lies on the side of p, so a positive signal input pulls lp low and
// drives outp high through its inverter.
pub fn comparator(kit: &dyn Kit, sizes: &Sizes) -> Result<Cell> {
    let mut cell = Cell::new("comparator");
    for (net, direction) in [
        ("vdd", Direction::Supply),
        ("vss", Direction::Ground),
        ("clk", Direction::Input),
        ("vsp", Direction::Input),
        ("vsn", Direction::Input),
        ("vip", Direction::Input),
        ("vin", Direction::Input),
        ("outp", Direction::Output),
        ("outn", Direction::Output),
    ] {
        cell.port(net, direction);
    }
    for (left, right) in [("p", "q"), ("lp", "lq"), ("outp", "outn"), ("vsp", "vsn"), ("vip", "vin")] {
        cell.pair(left, right);
    }
    use MosKind::{N, P};

    // The clock buffer is split in halves at the two ends of each row, so
    // that its wiring passes both sides of the latch alike.
    let clock_n = part("MCLKN", N, "clkb", "clk", "vss", sizes.clock_n).halved()?;
    let driver_n = part("MDRVN", N, "clki", "clkb", "vss", sizes.driver_n).halved()?;
    let clock_p = part("MCLKP", P, "clkb", "clk", "vdd", sizes.clock_p).halved()?;
    let driver_p = part("MDRVP", P, "clki", "clkb", "vdd", sizes.driver_p).halved()?;

    // lower row: tail, NMOS latch and output inverters
    let lower = vec![
        part("MOUTNP", N, "outp", "lp", "vss", sizes.output_n),
        part("MLATNP", N, "lp", "lq", "p", sizes.latch_n),
        part("MTAIL", N, "tail", "clki", "vss", sizes.tail),
        part("MLATNQ", N, "lq", "lp", "q", sizes.latch_n).mirrored(),
        part("MOUTNQ", N, "outn", "lq", "vss", sizes.output_n).mirrored(),
    ];

    // upper row: PMOS latch, reset devices and output inverters
    let upper = vec![
        part("MOUTPP", P, "outp", "lp", "vdd", sizes.output_p),
        part("MRSTLP", P, "lp", "clki", "vdd", sizes.reset),
        part("MLATPP", P, "lp", "lq", "vdd", sizes.latch_p),
        part("MRSTP", P, "p", "clki", "vdd", sizes.reset),
        part("MRSTQ", P, "q", "clki", "vdd", sizes.reset).mirrored(),
        part("MLATPQ", P, "lq", "lp", "vdd", sizes.latch_p).mirrored(),
        part("MRSTLQ", P, "lq", "clki", "vdd", sizes.reset).mirrored(),
        part("MOUTPQ", P, "outn", "lq", "vdd", sizes.output_p).mirrored(),
    ];

    let pair = input_pair(sizes);
    let mut rows = vec![pair.row()?];
    cell.devices.extend(pair.devices());
    for (kind, parts, halves, ring) in [(N, lower, [clock_n, driver_n], "vss"), (P, upper, [clock_p, driver_p], "vdd")] {
        let mut stacks: Vec<Stack> = halves.iter().map(|half| half.stack.clone()).collect();
        stacks.extend(parts.iter().map(|part| part.stack.clone()));
        stacks.extend(halves.iter().rev().map(|half| half.stack.mirrored()));
        cell.devices.extend(halves.into_iter().map(|half| half.device));
        cell.devices.extend(parts.into_iter().map(|part| part.device));
        rows.push(Row { kind, stacks, ring_net: ring.into() });
    }
    route::assemble(&mut cell, kit, &rows)?;
    Ok(cell)
}
