// ----------------------------------------------------------------------------
// gds.rs    GDS library of one cell through gds21
// ----------------------------------------------------------------------------

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::geom::Rect;
use crate::kit::{Kit, Layer, Purpose};
use crate::{Error, Result};

fn boundary(layer: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    let corner = |x: i64, y: i64| -> Result<GdsPoint> {
        let fit = |value: i64| i32::try_from(value).map_err(|_| Error::Invalid(format!("coordinate {} nm does not fit GDS", value)));
        Ok(GdsPoint::new(fit(x)?, fit(y)?))
    };
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            corner(rect.x0, rect.y0)?,
            corner(rect.x1, rect.y0)?,
            corner(rect.x1, rect.y1)?,
            corner(rect.x0, rect.y1)?,
            corner(rect.x0, rect.y0)?,
        ],
        ..Default::default()
    }))
}

fn number(kit: &dyn Kit, layer: Layer, purpose: Purpose) -> Result<(i16, i16)> {
    kit.layer(layer, purpose)
        .ok_or_else(|| Error::Invalid(format!("kit {} has no {:?} layer for {:?}", kit.name(), purpose, layer)))
}

// Dates are fixed, so that the same description always gives the same bytes.
pub fn library(kit: &dyn Kit, cell: &Cell) -> Result<GdsLibrary> {
    let dates = GdsDateTimes { modified: Default::default(), accessed: Default::default() };
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = dates.clone();
    for shape in &cell.shapes {
        structure.elems.push(boundary(number(kit, shape.layer, Purpose::Drawing)?, &shape.rect)?);
    }
    for pin in &cell.pins {
        structure.elems.push(boundary(number(kit, pin.layer, Purpose::Pin)?, &pin.rect)?);
        let (layer, texttype) = number(kit, pin.layer, Purpose::Label)?;
        let centre = pin.rect.centre();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(centre.x as i32, centre.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = dates;
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    Ok(library)
}

pub fn bytes(kit: &dyn Kit, cell: &Cell) -> Result<Vec<u8>> {
    let mut buffer = Vec::new();
    library(kit, cell)?
        .write(&mut buffer)
        .map_err(|error| Error::Invalid(format!("GDS of {} not written: {:?}", cell.name, error)))?;
    Ok(buffer)
}
