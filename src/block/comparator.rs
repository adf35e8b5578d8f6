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

// A capacitor-limited tail: the tail switch discharges into node ct, which
// holds a PMOS capacitor to vdd and is reset to vss while the clock is low.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TailCap {
    pub capacitor: (i64, i64, u32),
    pub reset:     (i64, i64, u32),
}

// Every size of the comparator lives here, in nanometres. A device is
// (finger width, length, fingers). A capacitor on a signal node is an NMOS
// device whose gate is the node and whose drain, source and body are on vss,
// and None draws none. The charge return devices are fingers of the input
// unit's width and length.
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
    pub reset_latch:   (i64, i64, u32),
    pub cap_pq:        Option<(i64, i64, u32)>,
    pub cap_latch:     Option<(i64, i64, u32)>,
    pub tail_cap:      Option<TailCap>,
    pub charge_return: Option<u32>,
    pub output_n:      (i64, i64, u32),
    pub output_p:      (i64, i64, u32),
    pub clock_n:       (i64, i64, u32),
    pub clock_p:       (i64, i64, u32),
    pub driver_n:      (i64, i64, u32),
    pub driver_p:      (i64, i64, u32),
}

// The first drawn cut, kept as the reference of the input-stage study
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
        reset_latch:   (1000, 150, 1),
        cap_pq:        None,
        cap_latch:     None,
        tail_cap:      None,
        charge_return: None,
        output_n:      (1000, 150, 1),
        output_p:      (1000, 150, 2),
        clock_n:       (1000, 150, 2),
        clock_p:       (1000, 150, 4),
        driver_n:      (1000, 150, 2),
        driver_p:      (1000, 150, 4),
    }
}

// The sizes chosen in the input-stage study, per kit, with the charge return
// devices sized on the quantiser's C_DAC and C_int. The input units are
// large for the offset row. On sky130A p, q, lp and lq carry capacitors that
// set the integration charge. On ihp-sg13g2 the tail is capacitor-limited,
// which halved the energy there, and the latch devices are large, because
// their mismatch reached the signal input almost undivided.
pub fn sized(kit: &dyn Kit) -> Sizes {
    let common = Sizes {
        input_finger:  8000,
        input_length:  500,
        input_fingers: 8,
        ratio:         4,
        tail:          (2000, 150, 8),
        latch_n:       (2000, 300, 2),
        latch_p:       (2000, 150, 2),
        reset:         (2000, 150, 8),
        reset_latch:   (2000, 150, 4),
        cap_pq:        Some((5000, 2000, 3)),
        cap_latch:     Some((5000, 2000, 2)),
        tail_cap:      None,
        charge_return: Some(4),
        output_n:      (1000, 150, 1),
        output_p:      (1000, 150, 2),
        clock_n:       (1000, 150, 2),
        clock_p:       (1000, 150, 4),
        driver_n:      (1000, 150, 4),
        driver_p:      (1000, 150, 8),
    };
    match kit.name() {
        "ihp-sg13g2" => Sizes {
            input_fingers: 4,
            input_length:  1000,
            latch_n:       (4000, 500, 4),
            latch_p:       (4000, 250, 4),
            reset:         (2000, 150, 6),
            reset_latch:   (1000, 150, 2),
            cap_pq:        None,
            cap_latch:     None,
            tail_cap:      Some(TailCap { capacitor: (10000, 2000, 20), reset: (2000, 150, 8) }),
            charge_return: Some(1),
            output_n:      (1000, 150, 2),
            output_p:      (1000, 150, 1),
            ..common
        },
        _ => common,
    }
}

// ============================================================================
// Description
// ============================================================================

// Parallel Metal2 tracks of the tail net in each row. One track of the
// first drawing put the outermost input fingers of sky130A about 29 ohm of
// Metal2 from the tail column ("Comparator benches", section 19).
const TAIL_LANES: usize = 4;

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
    // The tail current crosses the whole input row on its tail tracks.
    cell.widen("tail", TAIL_LANES);
    use MosKind::{N, P};

    // The clock buffer is split in halves at the two ends of each row, so
    // that its wiring passes both sides of the latch alike.
    let clock_n = part("MCLKN", N, "clkb", "clk", "vss", sizes.clock_n).halved()?;
    let driver_n = part("MDRVN", N, "clki", "clkb", "vss", sizes.driver_n).halved()?;
    let clock_p = part("MCLKP", P, "clkb", "clk", "vdd", sizes.clock_p).halved()?;
    let driver_p = part("MDRVP", P, "clki", "clkb", "vdd", sizes.driver_p).halved()?;

    // Both rows hold the cross-coupled devices at their centre, so that the
    // tracks of lp and lq stay short, with the capacitors, the resets of p
    // and q and the tail halves further out.
    let sink = if sizes.tail_cap.is_some() { "ct" } else { "vss" };
    let mut lower_ends = vec![clock_n, driver_n, part("MTAIL", N, "tail", "clki", sink, sizes.tail).halved()?];
    let mut upper_ends = vec![clock_p, driver_p];
    if let Some(tail_cap) = &sizes.tail_cap {
        lower_ends.push(part("MRCT", N, "ct", "clkb", "vss", tail_cap.reset).halved()?);
        upper_ends.push(part("MCT", P, "vdd", "ct", "vdd", tail_cap.capacitor).halved()?);
    }

    // The integrator inputs sit on C_int, which is only 2.51 times C_DAC
    // while their pair has four times the gate charge of the signal pair. At
    // each evaluation the channels of the charge return devices, whose drain
    // and source follow clki, hand back the excess, so that the common mode
    // of both input pairs falls alike and their currents keep the 4:1 split.
    let charge_return = sizes.charge_return.map(|fingers| (sizes.input_finger, sizes.input_length, fingers));

    // lower row: tail, charge return, capacitors, output inverters and NMOS latch
    let mut lower = Vec::new();
    lower.extend(charge_return.map(|size| part("MRTP", N, "clki", "vip", "clki", size)));
    lower.extend(sizes.cap_pq.map(|size| part("MCP", N, "vss", "p", "vss", size)));
    lower.push(part("MOUTNP", N, "outp", "lp", "vss", sizes.output_n));
    lower.extend(sizes.cap_latch.map(|size| part("MCLP", N, "vss", "lp", "vss", size)));
    lower.push(part("MLATNP", N, "lp", "lq", "p", sizes.latch_n));
    lower.push(part("MLATNQ", N, "lq", "lp", "q", sizes.latch_n).mirrored());
    lower.extend(sizes.cap_latch.map(|size| part("MCLQ", N, "vss", "lq", "vss", size).mirrored()));
    lower.push(part("MOUTNQ", N, "outn", "lq", "vss", sizes.output_n).mirrored());
    lower.extend(sizes.cap_pq.map(|size| part("MCQ", N, "vss", "q", "vss", size).mirrored()));
    lower.extend(charge_return.map(|size| part("MRTN", N, "clki", "vin", "clki", size).mirrored()));

    // upper row: resets, output inverters and PMOS latch
    let upper = vec![
        part("MRSTP", P, "p", "clki", "vdd", sizes.reset),
        part("MOUTPP", P, "outp", "lp", "vdd", sizes.output_p),
        part("MRSTLP", P, "lp", "clki", "vdd", sizes.reset_latch),
        part("MLATPP", P, "lp", "lq", "vdd", sizes.latch_p),
        part("MLATPQ", P, "lq", "lp", "vdd", sizes.latch_p).mirrored(),
        part("MRSTLQ", P, "lq", "clki", "vdd", sizes.reset_latch).mirrored(),
        part("MOUTPQ", P, "outn", "lq", "vdd", sizes.output_p).mirrored(),
        part("MRSTQ", P, "q", "clki", "vdd", sizes.reset).mirrored(),
    ];

    let pair = input_pair(sizes);
    let mut rows = vec![pair.row()?];
    cell.devices.extend(pair.devices());
    for (kind, parts, halves, ring) in [(N, lower, lower_ends, "vss"), (P, upper, upper_ends, "vdd")] {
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
