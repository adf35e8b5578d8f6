// ----------------------------------------------------------------------------
// cell.rs    cell of shapes, pins, ports and devices
// ----------------------------------------------------------------------------

use crate::geom::{bounding, Rect};
use crate::kit::{Layer, MosKind};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Supply,
    Ground,
    Inout,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub net: String,
    pub direction: Direction,
}

// Drain or source junction, in square nanometres and nanometres.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Junction {
    pub area:      f64,
    pub perimeter: f64,
}

#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Junctions {
    pub drain:  Junction,
    pub source: Junction,
}

// The junctions are those of one unit, taken from the drawn fingers when the
// cell is assembled.
#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub finger_width: i64,
    pub length: i64,
    pub fingers: u32,
    pub units: u32,
    pub junctions: Option<Junctions>,
}

impl Mos {
    pub fn unit_width(&self) -> i64 {
        self.finger_width * self.fingers as i64
    }

    pub fn total_fingers(&self) -> u32 {
        self.fingers * self.units
    }
}

// One MIM unit, top plate first.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Capacitor {
    pub name: String,
    pub top: String,
    pub bottom: String,
    pub width: i64,
    pub length: i64,
}

#[derive(Debug, Clone, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Mos>,
    pub capacitors: Vec<Capacitor>,
    pub pairs: Vec<(String, String)>,
    pub lanes: Vec<(String, usize)>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Cell::default() }
    }

    // Nets of a differential pair get mirrored columns and equal tracks.
    pub fn pair(&mut self, left: &str, right: &str) {
        self.pairs.push((left.to_string(), right.to_string()));
    }

    // A net that carries a large current gets this many parallel tracks in
    // each row where it is not one of a pair.
    pub fn widen(&mut self, net: &str, lanes: usize) {
        self.lanes.push((net.to_string(), lanes));
    }

    pub fn port(&mut self, net: &str, direction: Direction) {
        self.ports.push(Port { net: net.to_string(), direction });
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn bbox(&self) -> Rect {
        bounding(self.shapes.iter().map(|shape| shape.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    pub fn port_names(&self) -> Vec<String> {
        self.ports.iter().map(|port| port.net.clone()).collect()
    }

    // Shifts every shape and pin so that the lower-left corner of the
    // bounding box lands on the origin.
    pub fn normalise(&mut self) {
        let bbox = self.bbox();
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.moved(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.moved(dx, dy);
        }
    }
}
