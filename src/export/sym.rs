// ----------------------------------------------------------------------------
// sym.rs    xschem symbol with one pin a port
// ----------------------------------------------------------------------------

use crate::cell::{Cell, Direction};

const PITCH: i64 = 20;

pub fn text(cell: &Cell) -> String {
    let left: Vec<_> = cell.ports.iter().filter(|port| matches!(port.direction, Direction::Input | Direction::Supply | Direction::Ground)).collect();
    let right: Vec<_> = cell.ports.iter().filter(|port| !matches!(port.direction, Direction::Input | Direction::Supply | Direction::Ground)).collect();
    let rows = left.len().max(right.len()) as i64;
    let height = (rows + 1) * PITCH;
    let mut out = String::from("v {xschem version=3.4.5 file_version=1.2}\n");
    out += "G {}\n";
    out += "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n";
    out += "V {}\nS {}\nE {}\n";
    out += &format!("B 4 -80 -{} 80 {} {{}}\n", height / 2, height / 2);
    for (side, ports, sign) in [("in", &left, -1i64), ("out", &right, 1i64)] {
        for (index, port) in ports.iter().enumerate() {
            let y = -height / 2 + (index as i64 + 1) * PITCH;
            let x = sign * 100;
            let dir = match port.direction {
                Direction::Input => "in",
                Direction::Output => "out",
                _ => "inout",
            };
            out += &format!("L 4 {} {} {} {} {{}}\n", sign * 80, y, x, y);
            out += &format!("B 5 {} {} {} {} {{name={} dir={}}}\n", x - 2, y - 2, x + 2, y + 2, port.net, dir);
            let anchor = if side == "in" { -75 } else { 75 };
            let flip = if side == "in" { 0 } else { 1 };
            out += &format!("T {{{}}} {} {} 0 {} 0.2 0.2 {{}}\n", port.net, anchor, y - 6, flip);
        }
    }
    out += &format!("T {{@symname}} -40 -{} 0 0 0.3 0.3 {{}}\n", height / 2 + 20);
    out += &format!("T {{@name}} -40 {} 0 0 0.2 0.2 {{}}\n", height / 2 + 4);
    out
}
