// ----------------------------------------------------------------------------
// mod.rs    GDS, LEF and symbol writers
// ----------------------------------------------------------------------------

pub mod gds;
pub mod lef;
pub mod sym;

use std::fs;
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::kit::{short_name, Kit};
use crate::{netlist, Error, Result};

fn failed(path: &Path, error: impl std::fmt::Display) -> Error {
    Error::Output { path: path.display().to_string(), reason: error.to_string() }
}

// Every view is made in memory first and each file goes through a temporary
// name, so a failure leaves no partial file behind.
pub fn write_views(kit: &dyn Kit, cells: &[Cell], out: &Path) -> Result<Vec<PathBuf>> {
    let root = out.join(short_name(kit));
    let mut files: Vec<(PathBuf, Vec<u8>)> = Vec::new();
    for cell in cells {
        files.push((root.join("gds").join(format!("{}.gds", cell.name)), gds::bytes(kit, cell)?));
        files.push((root.join("spice").join(format!("{}.spice", cell.name)), netlist::subcircuit(kit, cell).into_bytes()));
        files.push((root.join("lef").join(format!("{}.lef", cell.name)), lef::text(kit, cell)?.into_bytes()));
        files.push((root.join("sym").join(format!("{}.sym", cell.name)), sym::text(cell).into_bytes()));
    }
    for (path, _) in &files {
        let folder = path.parent().unwrap_or(Path::new("."));
        fs::create_dir_all(folder).map_err(|error| failed(folder, error))?;
    }
    let mut staged = Vec::new();
    for (path, data) in &files {
        let temporary = path.with_extension("partial");
        if let Err(error) = fs::write(&temporary, data) {
            for done in &staged {
                let _ = fs::remove_file(done);
            }
            let _ = fs::remove_file(&temporary);
            return Err(failed(path, error));
        }
        staged.push(temporary);
    }
    for (path, _) in &files {
        fs::rename(path.with_extension("partial"), path).map_err(|error| failed(path, error))?;
    }
    Ok(files.into_iter().map(|(path, _)| path).collect())
}
