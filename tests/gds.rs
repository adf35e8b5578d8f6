// ----------------------------------------------------------------------------
// gds.rs    GDS of each cell read back through gds21
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsTextElem};
use pisgen::block;
use pisgen::cell::Cell;
use pisgen::export::gds;
use pisgen::kit::{self, Kit};

// Layers that every cell of a kit contains, and where its labels go
struct Map {
    kit: &'static str,
    layers: &'static [(i16, i16)],
    metal3: (i16, i16),
    label: (i16, i16),
    nwell: i16,
}

const MAPS: [Map; 2] = [
    Map {
        kit:    "sky130A",
        layers: &[(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 16), (93, 44), (94, 20), (95, 20)],
        metal3: (70, 20),
        label:  (70, 5),
        nwell:  64,
    },
    Map {
        kit:    "ihp-sg13g2",
        layers: &[(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (30, 2), (14, 0)],
        metal3: (30, 0),
        label:  (30, 25),
        nwell:  31,
    },
];

const CELLS: [&str; 8] = ["matched_pair", "switch", "guard_ring", "comparator", "current_mirror", "current_mirror_p", "cap_array", "cint_array"];

struct ReadBack {
    cell: Cell,
    name: String,
    boxes: Vec<GdsBoundary>,
    texts: Vec<GdsTextElem>,
}

impl ReadBack {
    fn layers(&self) -> BTreeSet<(i16, i16)> {
        self.boxes.iter().map(|shape| (shape.layer, shape.datatype)).collect()
    }
}

fn read_back(kit: &dyn Kit, name: &str) -> ReadBack {
    let cell = block::all(kit).unwrap().into_iter().find(|cell| cell.name == name).unwrap();
    let library = GdsLibrary::from_bytes(gds::bytes(kit, &cell).unwrap()).unwrap();
    assert_eq!(library.structs.len(), 1);
    let structure = &library.structs[0];
    assert_eq!(structure.name, name);
    let mut boxes = Vec::new();
    let mut texts = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(shape) => boxes.push(shape.clone()),
            GdsElement::GdsTextElem(text) => texts.push(text.clone()),
            _ => panic!("unexpected element in {name} on {}", kit.name()),
        }
    }
    ReadBack { cell, name: format!("{name} on {}", kit.name()), boxes, texts }
}

fn check(name: &str) {
    for map in &MAPS {
        let kit = kit::by_name(map.kit).unwrap();
        let read = read_back(kit.as_ref(), name);
        let name = &read.name;

        // layers present
        let layers = read.layers();
        for wanted in map.layers {
            assert!(layers.contains(wanted), "{name} lacks layer {wanted:?}");
        }

        // bounding box
        let xs: Vec<i32> = read.boxes.iter().flat_map(|shape| shape.xy.iter().map(|point| point.x)).collect();
        let ys: Vec<i32> = read.boxes.iter().flat_map(|shape| shape.xy.iter().map(|point| point.y)).collect();
        let bbox = read.cell.bbox();
        assert_eq!((*xs.iter().min().unwrap(), *ys.iter().min().unwrap()), (0, 0), "{name}");
        assert_eq!((*xs.iter().max().unwrap() as i64, *ys.iter().max().unwrap() as i64), (bbox.width(), bbox.height()), "{name}");
        assert!(xs.iter().chain(&ys).all(|value| value % 5 == 0), "{name} has a vertex off the 5 nm grid");

        // one label a port, on metal
        let mut labelled: Vec<String> = read.texts.iter().map(|text| text.string.clone()).collect();
        labelled.sort();
        let mut ports = read.cell.port_names();
        ports.sort();
        assert_eq!(labelled, ports, "{name}");
        for text in &read.texts {
            assert_eq!((text.layer, text.texttype), map.label, "{name}");
            let on_metal = read.boxes.iter().any(|shape| {
                (shape.layer, shape.datatype) == map.metal3
                    && shape.xy.iter().map(|point| point.x).min().unwrap() <= text.xy.x
                    && text.xy.x <= shape.xy.iter().map(|point| point.x).max().unwrap()
                    && shape.xy.iter().map(|point| point.y).min().unwrap() <= text.xy.y
                    && text.xy.y <= shape.xy.iter().map(|point| point.y).max().unwrap()
            });
            assert!(on_metal, "label {} of {name} is not on Metal3", text.string);
        }
    }
}

// ============================================================================
// Read-back of each cell
// ============================================================================

#[test]
fn matched_pair_reads_back() {
    check("matched_pair");
}

#[test]
fn switch_reads_back() {
    check("switch");
}

#[test]
fn guard_ring_reads_back() {
    check("guard_ring");
}

#[test]
fn comparator_reads_back() {
    check("comparator");
}

#[test]
fn current_mirrors_read_back() {
    check("current_mirror");
    check("current_mirror_p");
}

// ============================================================================
// Layers of each kit
// ============================================================================

// n+ on ihp-sg13g2 is every Activ outside pSD, so nSD (Nimplant) is left out
// of the accepted layers.
#[test]
fn ihp_draws_only_its_own_layers_and_no_nsd() {
    use pisgen::kit::{Layer::*, Purpose};
    let kit = kit::by_name("ihp-sg13g2").unwrap();
    let layers = [
        Diff, Tap, Nwell, Poly, Npc, Pimplant, Contact, Li, Mcon, Met1, Via1, Met2, Via2, Met3, Via3, Met4, Via4, Met5, MimTop, TopVia1,
        TopMetal1, Boundary,
    ];
    let own: BTreeSet<(i16, i16)> = layers
        .iter()
        .flat_map(|layer| [Purpose::Drawing, Purpose::Pin, Purpose::Label].map(|purpose| kit.layer(*layer, purpose)))
        .flatten()
        .collect();
    for name in CELLS {
        let read = read_back(kit.as_ref(), name);
        for found in read.layers() {
            assert!(own.contains(&found), "{} draws layer {found:?}, which is neither mapped nor drawn on ihp-sg13g2", read.name);
        }
    }
}

#[test]
fn pmos_rows_sit_in_an_nwell() {
    for map in &MAPS {
        let kit = kit::by_name(map.kit).unwrap();
        for (name, count) in [("switch", 1), ("current_mirror_p", 1), ("current_mirror", 0)] {
            let read = read_back(kit.as_ref(), name);
            let wells = read.boxes.iter().filter(|shape| shape.layer == map.nwell).count();
            assert_eq!(wells, count, "{}", read.name);
        }
    }
}

#[test]
fn same_description_gives_the_same_bytes() {
    for map in &MAPS {
        let kit = kit::by_name(map.kit).unwrap();
        let first = block::all(kit.as_ref()).unwrap();
        let second = block::all(kit.as_ref()).unwrap();
        for (one, other) in first.iter().zip(&second) {
            assert_eq!(gds::bytes(kit.as_ref(), one).unwrap(), gds::bytes(kit.as_ref(), other).unwrap(), "{} on {}", one.name, map.kit);
        }
    }
}

#[test]
fn every_metal2_shape_meets_the_least_area() {
    for map in &MAPS {
        let kit = kit::by_name(map.kit).unwrap();
        let least = kit.rules().met2_area.value;
        for cell in block::all(kit.as_ref()).unwrap() {
            for rect in cell.shapes_on(pisgen::kit::Layer::Met2) {
                assert!(rect.width() * rect.height() >= least, "{} on {}: {rect:?} under {least} nm2", cell.name, map.kit);
            }
        }
    }
}

