// ----------------------------------------------------------------------------
// netlist.rs    netlister output of the primitives
// ----------------------------------------------------------------------------

use pisgen::kit::{self, Kit};
use pisgen::netlist;
use pisgen::prim::{guard_ring, matched_pair, switch};

// Device names, finger keyword and length unit of one kit's device lines
struct Style {
    kit: Box<dyn Kit>,
    nmos: &'static str,
    pmos: &'static str,
    fingers: &'static str,
    unit: &'static str,
}

impl Style {
    fn length(&self, microns: &str) -> String {
        format!("{microns}{}", self.unit)
    }

    fn name(&self) -> &'static str {
        self.kit.name()
    }
}

fn styles() -> [Style; 2] {
    [
        Style { kit: kit::by_name("sky130A").unwrap(),    nmos: "sky130_fd_pr__nfet_01v8", pmos: "sky130_fd_pr__pfet_01v8", fingers: "nf", unit: ""  },
        Style { kit: kit::by_name("ihp-sg13g2").unwrap(), nmos: "sg13_lv_nmos",            pmos: "sg13_lv_pmos",            fingers: "ng", unit: "u" },
    ]
}

// (name, drain, gate, source, body, model, L, W, fingers, m) of each device line
fn lines(text: &str) -> Vec<Vec<String>> {
    let devices: Vec<Vec<String>> = text
        .lines()
        .filter(|line| line.starts_with('X'))
        .map(|line| line.split_whitespace().map(String::from).collect())
        .collect();
    for line in &devices {
        assert_eq!(line.len(), 10, "{line:?}");
    }
    devices
}

fn value<'a>(line: &'a [String], key: &str) -> &'a str {
    line.iter().find_map(|word| word.strip_prefix(&format!("{key}="))).unwrap_or_else(|| panic!("no {key} in {line:?}"))
}

// (L, W, fingers, m) of one device line
fn sizes<'a>(style: &Style, line: &'a [String]) -> (&'a str, &'a str, &'a str, &'a str) {
    (value(line, "L"), value(line, "W"), value(line, style.fingers), value(line, "m"))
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
        let devices = lines(&text);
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
        let devices = lines(&netlist::subcircuit(kit, &cell));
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
// Switch and guard ring
// ============================================================================

#[test]
fn switch_netlist() {
    for style in styles() {
        let kit = style.kit.as_ref();
        let gate = switch::cell(kit, "switch", &switch::test_switch()).unwrap();
        let text = netlist::subcircuit(kit, &gate);
        let devices = lines(&text);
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
        let devices = lines(&text);
        assert_eq!(devices.len(), 1, "{}", style.name());
        assert!(text.contains(".subckt guard_ring d g s vss\n"), "{text}");
        let line = format!("XM0 d g s vss {} L={} W={} {}=2 m=1\n", style.nmos, style.length("0.15"), style.length("2"), style.fingers);
        assert!(text.contains(&line), "{text}");
    }
}
