// ----------------------------------------------------------------------------
// netlist.rs    SPICE subcircuit writer
// ----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::kit::{finger_keyword, Kit};

pub fn device_line(kit: &dyn Kit, cell: &Cell, index: usize) -> String {
    let device = &cell.devices[index];
    format!(
        "X{} {} {} {} {} {} L={} W={} {}={} m={}",
        device.name,
        device.drain,
        device.gate,
        device.source,
        device.body,
        kit.mos_model(device.kind),
        kit.spice_length(device.length),
        kit.spice_length(device.unit_width()),
        finger_keyword(kit),
        device.fingers,
        device.units
    )
}

pub fn subcircuit(kit: &dyn Kit, cell: &Cell) -> String {
    let file = format!("{}.spice", cell.name);
    let rule = "-".repeat(76);
    let mut text = format!("* {file}\n* {rule}\n* {file}    written by pisgen build for {}\n* {rule}\n\n", kit.name());
    text += &format!(".subckt {} {}\n", cell.name, cell.port_names().join(" "));
    for index in 0..cell.devices.len() {
        text += &device_line(kit, cell, index);
        text += "\n";
    }
    text += &format!(".ends {}\n", cell.name);
    text
}
