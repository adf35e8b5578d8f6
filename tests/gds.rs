// ----------------------------------------------------------------------------
// gds.rs    GDS of each cell read back through gds21
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;

use gds21::{GdsElement, GdsLibrary};
use pisgen::block;
use pisgen::export::gds;
use pisgen::kit::{self, Kit};

fn read_back(kit: &dyn Kit, name: &str) -> (pisgen::cell::Cell, GdsLibrary) {
    let cell = block::all(kit).unwrap().into_iter().find(|cell| cell.name == name).unwrap();
    let library = GdsLibrary::from_bytes(gds::bytes(kit, &cell).unwrap()).unwrap();
    (cell, library)
}

fn check(name: &str) {
    let kit = kit::by_name("sky130").unwrap();
    let (cell, library) = read_back(kit.as_ref(), name);
    assert_eq!(library.structs.len(), 1);
    let structure = &library.structs[0];
    assert_eq!(structure.name, name);

    // layers present
    let mut layers = BTreeSet::new();
    let mut boxes = Vec::new();
    let mut texts = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(shape) => {
                layers.insert((shape.layer, shape.datatype));
                boxes.push(shape.clone());
            }
            GdsElement::GdsTextElem(text) => texts.push(text.clone()),
            _ => panic!("unexpected element in {name}"),
        }
    }
    for wanted in [(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 16), (93, 44), (94, 20), (95, 20)] {
        assert!(layers.contains(&wanted), "{name} lacks layer {wanted:?}");
    }

    // bounding box
    let xs: Vec<i32> = boxes.iter().flat_map(|shape| shape.xy.iter().map(|point| point.x)).collect();
    let ys: Vec<i32> = boxes.iter().flat_map(|shape| shape.xy.iter().map(|point| point.y)).collect();
    let bbox = cell.bbox();
    assert_eq!((*xs.iter().min().unwrap(), *ys.iter().min().unwrap()), (0, 0));
    assert_eq!((*xs.iter().max().unwrap() as i64, *ys.iter().max().unwrap() as i64), (bbox.width(), bbox.height()));
    assert!(xs.iter().chain(&ys).all(|value| value % 5 == 0), "{name} has a vertex off the 5 nm grid");

    // one label a port, on metal
    let mut labelled: Vec<String> = texts.iter().map(|text| text.string.clone()).collect();
    labelled.sort();
    let mut ports = cell.port_names();
    ports.sort();
    assert_eq!(labelled, ports);
    for text in &texts {
        assert_eq!((text.layer, text.texttype), (70, 5));
        let on_metal = boxes.iter().any(|shape| {
            (shape.layer, shape.datatype) == (70, 20)
                && shape.xy.iter().map(|point| point.x).min().unwrap() <= text.xy.x
                && text.xy.x <= shape.xy.iter().map(|point| point.x).max().unwrap()
                && shape.xy.iter().map(|point| point.y).min().unwrap() <= text.xy.y
                && text.xy.y <= shape.xy.iter().map(|point| point.y).max().unwrap()
        });
        assert!(on_metal, "label {} of {name} is not on Metal3", text.string);
    }
}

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
fn same_description_gives_the_same_bytes() {
    let kit = kit::by_name("sky130").unwrap();
    let cells = block::all(kit.as_ref()).unwrap();
    assert_eq!(gds::bytes(kit.as_ref(), &cells[0]).unwrap(), gds::bytes(kit.as_ref(), &cells[0]).unwrap());
}

#[test]
fn pmos_rows_sit_in_an_nwell() {
    let kit = kit::by_name("sky130").unwrap();
    let (_, library) = read_back(kit.as_ref(), "switch");
    let wells = library.structs[0].elems.iter().filter(|element| matches!(element, GdsElement::GdsBoundary(shape) if shape.layer == 64)).count();
    assert_eq!(wells, 1);
}
