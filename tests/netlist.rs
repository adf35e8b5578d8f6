// ----------------------------------------------------------------------------
// netlist.rs    netlister output of the primitives
// ----------------------------------------------------------------------------

use pisgen::kit::{self, Kit};
use pisgen::netlist;
use pisgen::prim::{guard_ring, matched_pair, switch};

fn sky130() -> Box<dyn Kit> {
    kit::by_name("sky130").unwrap()
}

// (name, drain, gate, source, body, model, L, W, nf, m) of each device line
fn lines(text: &str) -> Vec<Vec<String>> {
    text.lines()
        .filter(|line| line.starts_with('X'))
        .map(|line| line.split_whitespace().map(String::from).collect())
        .collect()
}

fn value<'a>(line: &'a [String], key: &str) -> &'a str {
    line.iter().find_map(|word| word.strip_prefix(&format!("{key}="))).unwrap_or_else(|| panic!("no {key} in {line:?}"))
}

#[test]
fn pair_at_one_to_one() {
    let kit = sky130();
    let cell = matched_pair::test_cell(kit.as_ref(), "pair", &matched_pair::test_pair(1, 2)).unwrap();
    let text = netlist::subcircuit(kit.as_ref(), &cell);
    let devices = lines(&text);
    assert_eq!(devices.len(), 5);
    assert!(text.contains(".subckt pair g1p g1n g2p g2n dp dn s vss\n"), "{text}");
    for line in &devices[..4] {
        assert_eq!(line[5], "sky130_fd_pr__nfet_01v8");
        assert_eq!((value(line, "L"), value(line, "W"), value(line, "nf"), value(line, "m")), ("0.15", "2", "2", "1"));
    }
    assert_eq!(&devices[0][1..5], ["dp", "g1p", "s", "vss"]);
    assert_eq!(&devices[3][1..5], ["dn", "g2n", "s", "vss"]);
    assert_eq!(&devices[4][1..5], ["s", "vss", "s", "vss"]);
    assert_eq!((value(&devices[4], "W"), value(&devices[4], "m")), ("1", "2"));
}

#[test]
fn pair_at_one_to_four() {
    let kit = sky130();
    let cell = matched_pair::test_cell(kit.as_ref(), "pair", &matched_pair::test_pair(4, 4)).unwrap();
    let devices = lines(&netlist::subcircuit(kit.as_ref(), &cell));
    assert_eq!(devices.len(), 5);
    let m: Vec<&str> = devices.iter().map(|line| value(line, "m")).collect();
    assert_eq!(m, ["1", "1", "4", "4", "2"]);
    for line in &devices[..4] {
        assert_eq!((value(line, "L"), value(line, "W"), value(line, "nf")), ("0.15", "4", "4"));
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

#[test]
fn switch_and_ring_netlists() {
    let kit = sky130();
    let gate = switch::cell(kit.as_ref(), "switch", &switch::test_switch()).unwrap();
    let devices = lines(&netlist::subcircuit(kit.as_ref(), &gate));
    assert_eq!(devices.len(), 2);
    assert_eq!(devices[0][5], "sky130_fd_pr__nfet_01v8");
    assert_eq!(devices[1][5], "sky130_fd_pr__pfet_01v8");
    assert_eq!(&devices[1][1..5], ["a", "enb", "b", "vdd"]);
    let ring = guard_ring::test_cell(kit.as_ref()).unwrap();
    assert_eq!(lines(&netlist::subcircuit(kit.as_ref(), &ring)).len(), 1);
}
