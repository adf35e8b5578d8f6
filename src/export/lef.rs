// ----------------------------------------------------------------------------
// lef.rs    LEF abstract of one cell through lef21
// ----------------------------------------------------------------------------

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, Direction};
use crate::geom::Rect;
use crate::kit::{lef_layer, Kit, Layer};
use crate::{Error, Result};

fn microns(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3).normalize()
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(rect.x0), microns(rect.y0)),
        LefPoint::new(microns(rect.x1), microns(rect.y1)),
    ))
}

fn geometries(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: name.into(), geometries: rects.iter().map(shape).collect(), ..Default::default() }
}

// Every metal shape lies under a pin or an obstruction. Layers below the
// pins are blocked whole, and metal of the pin layer that is not a pin is
// blocked shape by shape.
pub fn library(kit: &dyn Kit, cell: &Cell) -> Result<LefLibrary> {
    let bbox = cell.bbox();
    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(microns(0), microns(0)));
    block.size = Some((microns(bbox.width()), microns(bbox.height())));
    let mut pin_layers = Vec::new();
    for port in &cell.ports {
        let rects: Vec<&crate::cell::Pin> = cell.pins.iter().filter(|pin| pin.net == port.net).collect();
        if rects.is_empty() {
            return Err(Error::Invalid(format!("port {} of {} has no pin shape", port.net, cell.name)));
        }
        let mut pin = LefPin { name: port.net.clone(), ..Default::default() };
        pin.direction = Some(match port.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            _ => LefPinDirection::Inout,
        });
        pin.use_ = Some(match port.direction {
            Direction::Supply => LefPinUse::Power,
            Direction::Ground => LefPinUse::Ground,
            _ => LefPinUse::Signal,
        });
        let mut layers = Vec::new();
        for found in rects {
            let name = lef_layer(kit, found.layer).ok_or_else(|| Error::Invalid(format!("pin {} is not on a routing layer", port.net)))?;
            layers.push(geometries(name, &[found.rect]));
            pin_layers.push((found.layer, found.rect));
        }
        pin.ports = vec![LefPort { layers, ..Default::default() }];
        block.pins.push(pin);
    }
    for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4, Layer::Met5, Layer::TopMetal1] {
        let shapes: Vec<Rect> = cell.shapes_on(layer).copied().collect();
        if shapes.is_empty() {
            continue;
        }
        let name = match lef_layer(kit, layer) {
            Some(name) => name,
            None => continue,
        };
        if pin_layers.iter().any(|(pin_layer, _)| *pin_layer == layer) {
            let others: Vec<Rect> = shapes.into_iter().filter(|rect| !pin_layers.iter().any(|(_, pin)| pin == rect)).collect();
            if !others.is_empty() {
                block.obs.push(geometries(name, &others));
            }
        } else {
            block.obs.push(geometries(name, &[bbox]));
        }
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    Ok(library)
}

pub fn text(kit: &dyn Kit, cell: &Cell) -> Result<String> {
    library(kit, cell)?
        .to_string()
        .map_err(|error| Error::Invalid(format!("LEF of {} not written: {:?}", cell.name, error)))
}
