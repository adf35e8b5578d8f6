// ----------------------------------------------------------------------------
// netlist.rs    SPICE subcircuit writer
// ----------------------------------------------------------------------------

use crate::cell::{Capacitor, Cell, Junction, Mos};
use crate::kit::{finger_keyword, Kit};

// Up to six decimals, trailing zeros dropped.
fn number(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

// Junctions follow the unit style of the kit's lengths: bare microns and
// square microns under sky130A's scale option, u and p where lengths carry u.
fn junction_words(kit: &dyn Kit, area: &str, perimeter: &str, junction: &Junction) -> String {
    let (length_unit, area_unit) = if kit.spice_length(1000).ends_with('u') { ("u", "p") } else { ("", "") };
    format!(
        "{area}={}{area_unit} {perimeter}={}{length_unit}",
        number(junction.area / 1e6),
        number(junction.perimeter / 1e3)
    )
}

// The sky130A models divide their threshold mismatch by the instance
// parameter mult, which m leaves at 1, so sky130A lines carry both, as the
// kit's own schematic symbols write them. The ihp-sg13g2 models divide their
// threshold and current-factor mismatch by m but draw width and length once
// an instance. That draw adds about 2 % to the offset sigma of the
// comparator's input pairs, so the units of a device stay one instance.
fn multiplier(kit: &dyn Kit, device: &Mos) -> String {
    if kit.name() == "sky130A" {
        format!("mult={units} m={units}", units = device.units)
    } else {
        format!("m={}", device.units)
    }
}

pub fn device_line(kit: &dyn Kit, cell: &Cell, index: usize) -> String {
    let device = &cell.devices[index];
    let mut words = vec![
        format!("X{}", device.name),
        device.drain.clone(),
        device.gate.clone(),
        device.source.clone(),
        device.body.clone(),
        kit.mos_model(device.kind).to_string(),
        format!("L={}", kit.spice_length(device.length)),
        format!("W={}", kit.spice_length(device.unit_width())),
        format!("{}={}", finger_keyword(kit), device.fingers),
    ];
    if let Some(junctions) = &device.junctions {
        words.push(junction_words(kit, "ad", "pd", &junctions.drain));
        words.push(junction_words(kit, "as", "ps", &junctions.source));
    }
    words.push(multiplier(kit, device));
    words.join(" ")
}

pub fn capacitor_line(kit: &dyn Kit, capacitor: &Capacitor) -> String {
    format!(
        "X{} {} {} {} W={} L={}",
        capacitor.name,
        capacitor.top,
        capacitor.bottom,
        kit.devices().mim,
        kit.spice_length(capacitor.width),
        kit.spice_length(capacitor.length)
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
    for capacitor in &cell.capacitors {
        text += &capacitor_line(kit, capacitor);
        text += "\n";
    }
    text += &format!(".ends {}\n", cell.name);
    text
}
