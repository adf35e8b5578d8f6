// ----------------------------------------------------------------------------
// netlist.rs    netlister output of the primitives
// ----------------------------------------------------------------------------

use pisgen::block;
use pisgen::cell::{Cell, Junction, Junctions, Mos};
use pisgen::device::mos::{self, Stack};
use pisgen::geom::Rect;
use pisgen::kit::{self, Kit, Layer, MosKind};
use pisgen::netlist;
use pisgen::prim::{current_mirror, guard_ring, matched_pair, switch};
use pisgen::Error;

// Device names, finger keyword, units and multiplier keys of one kit's device
// lines
struct Style {
    kit: Box<dyn Kit>,
    nmos: &'static str,
    pmos: &'static str,
    fingers: &'static str,
    unit: &'static str,
    area_unit: &'static str,
    multipliers: &'static [&'static str],
}

impl Style {
    fn length(&self, microns: &str) -> String {
        format!("{microns}{}", self.unit)
    }

    fn name(&self) -> &'static str {
        self.kit.name()
    }

    // name, four nodes, model, L, W, fingers, ad, pd, as, ps and the multipliers
    fn words(&self) -> usize {
        13 + self.multipliers.len()
    }
}

fn styles() -> [Style; 2] {
    [
        Style { kit: kit::by_name("sky130A").unwrap(),    nmos: "sky130_fd_pr__nfet_01v8", pmos: "sky130_fd_pr__pfet_01v8", fingers: "nf", unit: "",  area_unit: "",  multipliers: &["mult", "m"] },
        Style { kit: kit::by_name("ihp-sg13g2").unwrap(), nmos: "sg13_lv_nmos",            pmos: "sg13_lv_pmos",            fingers: "ng", unit: "u", area_unit: "p", multipliers: &["m"]         },
    ]
}

// The device lines of a subcircuit, split into words
fn lines(style: &Style, text: &str) -> Vec<Vec<String>> {
    let devices: Vec<Vec<String>> = text
        .lines()
        .filter(|line| line.starts_with('X'))
        .map(|line| line.split_whitespace().map(String::from).collect())
        .collect();
    for line in &devices {
        assert_eq!(line.len(), style.words(), "{line:?}");
    }
    devices
}

fn value<'a>(line: &'a [String], key: &str) -> &'a str {
    line.iter().find_map(|word| word.strip_prefix(&format!("{key}="))).unwrap_or_else(|| panic!("no {key} in {line:?}"))
}

// (L, W, fingers, m) of one device line, whose multipliers all agree
fn sizes<'a>(style: &Style, line: &'a [String]) -> (&'a str, &'a str, &'a str, &'a str) {
    let units = value(line, "m");
    for key in style.multipliers {
        assert_eq!(value(line, key), units, "{line:?}");
    }
    (value(line, "L"), value(line, "W"), value(line, style.fingers), units)
}

// (ad, pd, as, ps) of one device line
fn junctions(line: &[String]) -> (&str, &str, &str, &str) {
    (value(line, "ad"), value(line, "pd"), value(line, "as"), value(line, "ps"))
}

// ============================================================================
// Matched pair
// ============================================================================

#[test]
fn pair_at_one_to_one() {
    for style in styles() {
        let kit = style.kit.as_ref();
        let cell = matched_pair::test_cell(kit, "pair", &matched_pair::test_pair(1, 2)).unwrap();
        let text = netlist::subcircuit(kit, &cell);
        let devices = lines(&style, &text);
        assert_eq!(devices.len(), 5, "{}", style.name());
        assert!(text.contains(".subckt pair g1p g1n g2p g2n dp dn s vss\n"), "{text}");
        let (length, width) = (style.length("0.15"), style.length("2"));
        for line in &devices[..4] {
            assert_eq!(line[5], style.nmos);
            assert_eq!(sizes(&style, line), (length.as_str(), width.as_str(), "2", "1"), "{}", style.name());
        }
        assert_eq!(&devices[0][1..5], ["dp", "g1p", "s", "vss"]);
        assert_eq!(&devices[3][1..5], ["dn", "g2n", "s", "vss"]);

        // dummy fingers
        assert_eq!(&devices[4][1..6], ["s", "vss", "s", "vss", style.nmos]);
        assert_eq!((value(&devices[4], "W"), value(&devices[4], "m")), (style.length("1").as_str(), "2"), "{}", style.name());
    }
}

#[test]
fn pair_at_one_to_four() {
    for style in styles() {
        let kit = style.kit.as_ref();
        let cell = matched_pair::test_cell(kit, "pair", &matched_pair::test_pair(4, 4)).unwrap();
        let devices = lines(&style, &netlist::subcircuit(kit, &cell));
        assert_eq!(devices.len(), 5, "{}", style.name());
        let m: Vec<&str> = devices.iter().map(|line| value(line, "m")).collect();
        assert_eq!(m, ["1", "1", "4", "4", "2"], "{}", style.name());
        let (length, width) = (style.length("0.15"), style.length("4"));
        for (line, units) in devices[..4].iter().zip(m) {
            assert_eq!(line[5], style.nmos);
            assert_eq!(sizes(&style, line), (length.as_str(), width.as_str(), "4", units), "{}", style.name());
        }
    }
}

#[test]
fn every_drawn_finger_is_in_the_netlist() {
    let pair = matched_pair::test_pair(4, 4);
    let stack = pair.stack().unwrap();
    let fingers: u32 = pair.devices().iter().map(|device| device.total_fingers()).sum();
    assert_eq!(stack.gates.len() as u32, fingers);
    assert_eq!(fingers, 2 * (1 + 4) * 4 + 2);
}

#[test]
fn every_device_has_its_centroid_at_the_centre() {
    for (ratio, fingers) in [(1, 2), (3, 4), (4, 4)] {
        let stack = matched_pair::test_pair(ratio, fingers).stack().unwrap();
        let count = stack.gates.len() as i64;
        for gate in ["g1p", "g1n", "g2p", "g2n"] {
            let positions: Vec<i64> = stack.gates.iter().enumerate().filter(|(_, net)| *net == gate).map(|(at, _)| at as i64).collect();
            let sum: i64 = positions.iter().map(|at| 2 * at).sum();
            assert_eq!(sum, positions.len() as i64 * (count - 1), "1:{ratio} {gate} at {positions:?}");
        }
    }
}

// ============================================================================
// Current mirror
// ============================================================================

// Finger positions of the reference and of the output, told apart by the
// drain beside each finger
fn mirror_fingers(stack: &Stack) -> (Vec<i64>, Vec<i64>) {
    let mut reference = Vec::new();
    let mut output = Vec::new();
    for (at, gate) in stack.gates.iter().enumerate() {
        if gate != "ref" {
            continue;
        }
        let sides = [&stack.diffusions[at], &stack.diffusions[at + 1]];
        if sides.contains(&&"ref".to_string()) {
            reference.push(at as i64);
        } else if sides.contains(&&"out".to_string()) {
            output.push(at as i64);
        } else {
            panic!("finger {at} of gate ref touches no drain: {stack:?}");
        }
    }
    (reference, output)
}

#[test]
fn mirror_devices_have_one_centroid() {
    for (ratio, fingers) in [(1, 4), (3, 4), (4, 2), (4, 4), (2, 6)] {
        let stack = current_mirror::test_mirror(MosKind::N, ratio, fingers).stack().unwrap();
        let count = stack.gates.len() as i64;
        let (reference, output) = mirror_fingers(&stack);
        assert_eq!((reference.len() as u32, output.len() as u32), (fingers, ratio * fingers), "1:{ratio}");
        for positions in [&reference, &output] {
            let sum: i64 = positions.iter().map(|at| 2 * at).sum();
            assert_eq!(sum, positions.len() as i64 * (count - 1), "1:{ratio} with {fingers} fingers at {positions:?}");
        }

        // end dummies tied off
        assert_eq!((stack.gates[0].as_str(), stack.gates[count as usize - 1].as_str()), ("vss", "vss"));
        assert!(stack.diffusions[..2].iter().chain(&stack.diffusions[count as usize - 1..]).all(|net| net == "vss"));
    }
}

// At 1:4 with 4 fingers the two reference pairs sit in the middle of each
// half, between output pairs.
#[test]
fn mirror_reference_is_interdigitated() {
    let mirror = current_mirror::test_mirror(MosKind::N, 4, 4);
    let drains = mirror.drains().unwrap();
    let pattern: String = drains.iter().map(|net| if net == "ref" { 'R' } else { 'O' }).collect();
    assert_eq!(pattern, "OOROOOOROO");
    let stack = mirror.stack().unwrap();
    for (at, drain) in stack.diffusions.iter().enumerate() {
        let drain_region = at >= 2 && at % 2 == 0 && at < stack.diffusions.len() - 1;
        assert_eq!(drain_region, drain != "vss", "region {at} of {stack:?}");
    }
}

#[test]
fn pmos_mirror_is_a_p_row_on_vdd() {
    let mirror = current_mirror::test_mirror(MosKind::P, 4, 4);
    let row = mirror.row().unwrap();
    assert_eq!((row.kind, row.ring_net.as_str()), (MosKind::P, "vdd"));
    assert!(row.stacks.iter().all(|stack| stack.kind == MosKind::P));
    assert!(mirror.devices().iter().all(|device| device.kind == MosKind::P && device.body == "vdd"));
}

#[test]
fn mirror_junctions_are_assigned_to_every_device() {
    for style in styles() {
        for kind in [MosKind::N, MosKind::P] {
            let mirror = current_mirror::test_mirror(kind, 4, 4);
            let bare = mirror.devices();
            assert!(bare.iter().all(|device| device.junctions.is_none()));
            let cell = current_mirror::test_cell(style.kit.as_ref(), "mirror", &mirror).unwrap();
            for device in &cell.devices {
                let junctions = device.junctions.unwrap_or_else(|| panic!("{} of {} has no junctions", device.name, style.name()));
                assert!(junctions.drain.area > 0.0 && junctions.source.area > 0.0, "{} of {}", device.name, style.name());
            }
        }
    }
}

#[test]
fn mirror_missing_its_output_device_is_refused() {
    let kit = kit::by_name("sky130A").unwrap();
    let mirror = current_mirror::test_mirror(MosKind::N, 4, 4);
    let stack = mirror.stack().unwrap();
    let mut devices: Vec<Mos> = mirror.devices().into_iter().filter(|device| device.name != "MOUT").collect();
    let result = mos::assign_junctions(kit.rules(), &[&stack], &mut devices);
    assert!(matches!(&result, Err(Error::Invalid(text)) if text.contains("belongs to no device")), "{result:?}");
}

#[test]
fn mirror_netlists() {
    for style in styles() {
        let kit = style.kit.as_ref();
        for (kind, name, supply, model) in [
            (MosKind::N, "current_mirror", "vss", style.nmos),
            (MosKind::P, "current_mirror_p", "vdd", style.pmos),
        ] {
            let cell = current_mirror::test_cell(kit, name, &current_mirror::test_mirror(kind, 4, 4)).unwrap();
            let text = netlist::subcircuit(kit, &cell);
            let devices = lines(&style, &text);
            assert_eq!(devices.len(), 3, "{} {name}", style.name());
            assert!(text.contains(&format!(".subckt {name} ref out {supply}\n")), "{text}");
            assert_eq!(&devices[0][..6], ["XMREF", "ref", "ref", supply, supply, model]);
            assert_eq!(&devices[1][..6], ["XMOUT", "out", "ref", supply, supply, model]);
            assert_eq!(&devices[2][..6], ["XMDUMMY", supply, supply, supply, supply, model]);
            let (length, width, narrow) = (style.length("0.5"), style.length("4"), style.length("1"));
            assert_eq!(sizes(&style, &devices[0]), (length.as_str(), width.as_str(), "4", "1"), "{}", style.name());
            assert_eq!(sizes(&style, &devices[1]), (length.as_str(), width.as_str(), "4", "4"), "{}", style.name());
            assert_eq!(sizes(&style, &devices[2]), (length.as_str(), narrow.as_str(), "1", "2"), "{}", style.name());
        }
    }
}

// A source apart from the body becomes a port of its own and the dummies'
// diffusion net.
#[test]
fn mirror_with_its_own_source_net() {
    for style in styles() {
        let kit = style.kit.as_ref();
        let mut mirror = current_mirror::test_mirror(MosKind::N, 2, 2);
        mirror.nets.source = "s".into();
        let cell = current_mirror::test_cell(kit, "mirror", &mirror).unwrap();
        let text = netlist::subcircuit(kit, &cell);
        let devices = lines(&style, &text);
        assert!(text.contains(".subckt mirror ref out s vss\n"), "{text}");
        assert_eq!(&devices[0][1..5], ["ref", "ref", "s", "vss"]);
        assert_eq!(&devices[1][1..5], ["out", "ref", "s", "vss"]);
        assert_eq!(&devices[2][1..5], ["s", "vss", "s", "vss"]);
    }
}

#[test]
fn every_drawn_mirror_finger_is_in_the_netlist() {
    for (ratio, fingers) in [(1, 4), (3, 4), (4, 4)] {
        let mirror = current_mirror::test_mirror(MosKind::N, ratio, fingers);
        let drawn = mirror.stack().unwrap().gates.len() as u32;
        let listed: u32 = mirror.devices().iter().map(|device| device.total_fingers()).sum();
        assert_eq!((drawn, listed), ((1 + ratio) * fingers + 2, (1 + ratio) * fingers + 2), "1:{ratio}");
    }
}

// ============================================================================
// Switch and guard ring
// ============================================================================

#[test]
fn switch_netlist() {
    for style in styles() {
        let kit = style.kit.as_ref();
        let gate = switch::cell(kit, "switch", &switch::test_switch()).unwrap();
        let text = netlist::subcircuit(kit, &gate);
        let devices = lines(&style, &text);
        assert_eq!(devices.len(), 2, "{}", style.name());
        assert!(text.contains(".subckt switch a b en enb vss vdd\n"), "{text}");
        assert_eq!(&devices[0][..6], ["XMN", "a", "en", "b", "vss", style.nmos]);
        assert_eq!(&devices[1][..6], ["XMP", "a", "enb", "b", "vdd", style.pmos]);
        let (length, width) = (style.length("0.15"), style.length("2"));
        for line in &devices {
            assert_eq!(sizes(&style, line), (length.as_str(), width.as_str(), "2", "1"), "{}", style.name());
        }
    }
}

#[test]
fn guard_ring_netlist() {
    for style in styles() {
        let kit = style.kit.as_ref();
        let ring = guard_ring::test_cell(kit).unwrap();
        let text = netlist::subcircuit(kit, &ring);
        let devices = lines(&style, &text);
        assert_eq!(devices.len(), 1, "{}", style.name());
        assert!(text.contains(".subckt guard_ring d g s vss\n"), "{text}");
        let line = &devices[0];
        assert_eq!(&line[..6], ["XM0", "d", "g", "s", "vss", style.nmos]);
        assert_eq!(sizes(&style, line), (style.length("0.15").as_str(), style.length("2").as_str(), "2", "1"), "{}", style.name());
    }
}

// ============================================================================
// Junctions
// ============================================================================

// Area and perimeter of one finger's half of a shared region, as Magic
// extracts the 1 µm by 0.15 µm test fingers of each kit
fn shared_half(style: &Style) -> (f64, f64) {
    if style.name() == "sky130A" { (0.225, 1.45) } else { (0.24, 1.48) }
}

// The value of one junction word, which carries the kit's unit
fn number(text: &str, unit: &str) -> f64 {
    let digits = text.strip_suffix(unit).unwrap_or_else(|| panic!("{text} lacks the unit '{unit}'"));
    digits.parse().unwrap_or_else(|_| panic!("{text} is no number"))
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-9
}

#[test]
fn pair_junctions_are_those_of_its_drawn_fingers() {
    for style in styles() {
        let kit = style.kit.as_ref();
        let cell = matched_pair::test_cell(kit, "pair", &matched_pair::test_pair(4, 4)).unwrap();
        let devices = lines(&style, &netlist::subcircuit(kit, &cell));
        let (area, perimeter) = shared_half(&style);

        // Every finger of a unit lies between two shared regions. A dummy
        // has an end region, which counts twice a half, and half a shared
        // one, split between its drain and source.
        for (line, halves) in devices.iter().zip([4.0, 4.0, 4.0, 4.0, 1.5]) {
            let (ad, pd, source_area, ps) = junctions(line);
            for value in [ad, source_area] {
                assert!(close(number(value, style.area_unit), halves * area), "{} {line:?}", style.name());
            }
            for value in [pd, ps] {
                assert!(close(number(value, style.unit), halves * perimeter), "{} {line:?}", style.name());
            }
        }
    }
}

fn overlap(a: &Rect, b: &Rect) -> (i64, i64) {
    ((a.x1.min(b.x1) - a.x0.max(b.x0)).max(0), (a.y1.min(b.y1) - a.y0.max(b.y0)).max(0))
}

// Source and drain area and perimeter of a cell as drawn: each diffusion
// strip less its gates, in nm² and nm. The perimeter of a region is its whole
// outline, gate edges included.
fn drawn_diffusion(cell: &Cell) -> (i64, i64) {
    let mut area = 0;
    let mut perimeter = 0;
    for strip in cell.shapes_on(Layer::Diff) {
        let gates: Vec<(i64, i64)> = cell
            .shapes_on(Layer::Poly)
            .map(|poly| overlap(strip, poly))
            .filter(|(width, height)| *width > 0 && *height > 0)
            .collect();
        assert!(gates.iter().all(|(_, height)| *height == strip.height()), "a gate of {} stops inside its strip", cell.name);
        let open = strip.width() - gates.iter().map(|(width, _)| width).sum::<i64>();
        area += open * strip.height();
        perimeter += 2 * open + 2 * strip.height() * (gates.len() as i64 + 1);
    }
    (area, perimeter)
}

fn written_diffusion(device: &Mos) -> (f64, f64) {
    let junctions = device.junctions.unwrap_or_else(|| panic!("{} has no junctions", device.name));
    let units = device.units as f64;
    (
        units * (junctions.drain.area + junctions.source.area),
        units * (junctions.drain.perimeter + junctions.source.perimeter),
    )
}

#[test]
fn every_cell_writes_the_diffusion_it_draws() {
    for style in styles() {
        for cell in block::all(style.kit.as_ref()).unwrap() {
            let (area, perimeter) = drawn_diffusion(&cell);
            if cell.devices.is_empty() {
                assert_eq!(area, 0, "{} of {} draws diffusion but has no transistor", cell.name, style.name());
                continue;
            }
            assert!(area > 0, "{} of {} draws no diffusion", cell.name, style.name());
            let written = cell.devices.iter().map(written_diffusion).fold((0.0, 0.0), |sum, one| (sum.0 + one.0, sum.1 + one.1));
            let name = format!("{} of {}", cell.name, style.name());
            assert!(close(written.0, area as f64), "{name}: area {} written, {area} drawn", written.0);
            assert!(close(written.1, perimeter as f64), "{name}: perimeter {} written, {perimeter} drawn", written.1);
        }
    }
}

// ============================================================================
// Junction faults
// ============================================================================

fn lone_device(fingers: u32) -> Mos {
    Mos {
        name: "M0".into(),
        kind: MosKind::N,
        drain: "d".into(),
        gate: "g".into(),
        source: "s".into(),
        body: "vss".into(),
        finger_width: 1000,
        length: 150,
        fingers,
        units: 1,
        junctions: None,
    }
}

fn lone_stack(gate: &str) -> Stack {
    Stack {
        kind: MosKind::N,
        finger_width: 1000,
        length: 150,
        gates: vec![gate.into(); 2],
        diffusions: vec!["s".into(), "d".into(), "s".into()],
    }
}

#[test]
fn a_finger_of_no_device_is_refused() {
    let kit = kit::by_name("sky130A").unwrap();
    let mut devices = vec![lone_device(2)];
    let result = mos::assign_junctions(kit.rules(), &[&lone_stack("other")], &mut devices);
    assert!(matches!(&result, Err(Error::Invalid(text)) if text.contains("belongs to no device")), "{result:?}");
    assert_eq!(devices[0].junctions, None);
}

#[test]
fn a_finger_of_two_devices_is_refused() {
    let kit = kit::by_name("sky130A").unwrap();
    let mut twin = lone_device(2);
    twin.name = "M1".into();
    let mut devices = vec![lone_device(2), twin];
    let result = mos::assign_junctions(kit.rules(), &[&lone_stack("g")], &mut devices);
    assert!(matches!(&result, Err(Error::Invalid(text)) if text.contains("M0 and M1")), "{result:?}");
}

#[test]
fn a_device_with_fingers_not_drawn_is_refused() {
    let kit = kit::by_name("ihp-sg13g2").unwrap();
    let mut devices = vec![lone_device(4)];
    let result = mos::assign_junctions(kit.rules(), &[&lone_stack("g")], &mut devices);
    assert!(matches!(&result, Err(Error::Invalid(text)) if text.contains("4 fingers in the netlist but 2 drawn")), "{result:?}");
}

#[test]
fn a_shared_region_is_halved_and_an_end_region_is_whole() {
    for style in styles() {
        let rules = style.kit.rules();
        let stack = lone_stack("g");
        let sd = mos::diffusion_width(rules, stack.length);
        let pieces = mos::pieces(rules, &stack);
        let sides: Vec<(i64, i64)> =
            pieces.iter().flat_map(|(left, right)| [(left.area, left.perimeter), (right.area, right.perimeter)]).collect();
        let (end, half) = ((sd * 1000, 2 * 1000 + 2 * sd), (sd / 2 * 1000, 1000 + sd));
        assert_eq!(sides, [end, half, half, end], "{}", style.name());
    }
}

#[test]
fn written_junctions_carry_the_kit_units() {
    for style in styles() {
        let kit = style.kit.as_ref();
        let mut cell = Cell::new("lone");
        let mut device = lone_device(2);
        device.junctions = Some(Junctions {
            drain:  Junction { area: 225_000.0, perimeter: 1450.0 },
            source: Junction { area: 450_000.0, perimeter: 2900.5 },
        });
        cell.devices.push(device);
        let line = netlist::device_line(kit, &cell, 0);
        let (area, length) = (style.area_unit, style.unit);
        let expected = format!("ad=0.225{area} pd=1.45{length} as=0.45{area} ps=2.9005{length}");
        assert!(line.contains(&expected), "{line}");
    }
}
