// ----------------------------------------------------------------------------
// switch.rs    NMOS, PMOS and transmission-gate switches
// ----------------------------------------------------------------------------

use crate::cell::{Cell, Direction, Mos};
use crate::device::mos::Stack;
use crate::kit::{Kit, MosKind};
use crate::route::{self, Row};
use crate::Result;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SwitchKind {
    N,
    P,
    Cmos,
}

// The NMOS gate is en, the PMOS gate enb. Both devices have their own row.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Switch {
    pub kind: SwitchKind,
    pub finger_width: i64,
    pub length: i64,
    pub fingers: u32,
}

impl Switch {
    fn parts(&self) -> Vec<(MosKind, &'static str, &'static str)> {
        match self.kind {
            SwitchKind::N => vec![(MosKind::N, "en", "vss")],
            SwitchKind::P => vec![(MosKind::P, "enb", "vdd")],
            SwitchKind::Cmos => vec![(MosKind::N, "en", "vss"), (MosKind::P, "enb", "vdd")],
        }
    }

    pub fn ports(&self) -> Vec<(&'static str, Direction)> {
        let mut ports = vec![("a", Direction::Inout), ("b", Direction::Inout)];
        for (_, gate, _) in self.parts() {
            ports.push((gate, Direction::Input));
        }
        for (kind, _, body) in self.parts() {
            ports.push((body, if kind == MosKind::N { Direction::Ground } else { Direction::Supply }));
        }
        ports
    }

    pub fn devices(&self) -> Vec<Mos> {
        self.parts()
            .into_iter()
            .map(|(kind, gate, body)| Mos {
                name: if kind == MosKind::N { "MN".into() } else { "MP".into() },
                kind,
                drain: "a".into(),
                gate: gate.into(),
                source: "b".into(),
                body: body.into(),
                finger_width: self.finger_width,
                length: self.length,
                fingers: self.fingers,
                units: 1,
                junctions: None,
            })
            .collect()
    }

    pub fn rows(&self) -> Vec<Row> {
        self.parts()
            .into_iter()
            .map(|(kind, gate, body)| {
                let diffusions = (0..=self.fingers).map(|index| if index % 2 == 0 { "b" } else { "a" }.to_string()).collect();
                let stack = Stack {
                    kind,
                    finger_width: self.finger_width,
                    length: self.length,
                    gates: vec![gate.to_string(); self.fingers as usize],
                    diffusions,
                };
                Row { kind, stacks: vec![stack], ring_net: body.into() }
            })
            .collect()
    }
}

pub fn cell(kit: &dyn Kit, name: &str, switch: &Switch) -> Result<Cell> {
    let mut cell = Cell::new(name);
    for (net, direction) in switch.ports() {
        cell.port(net, direction);
    }
    cell.devices = switch.devices();
    route::assemble(&mut cell, kit, &switch.rows())?;
    Ok(cell)
}

pub fn test_switch() -> Switch {
    Switch { kind: SwitchKind::Cmos, finger_width: 1000, length: 150, fingers: 2 }
}
