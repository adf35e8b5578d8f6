// ----------------------------------------------------------------------------
// pisgen.rs    command line of the generator
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use pisgen::sizing::report;
use pisgen::{block, export, kit};

const USAGE: &str = "usage: pisgen build --kit KIT [--out DIR]\n       pisgen list --kit KIT\n       pisgen ntf [options]";

fn option(arguments: &[String], name: &str) -> Option<String> {
    arguments.iter().position(|argument| argument == name).and_then(|index| arguments.get(index + 1).cloned())
}

fn run(arguments: &[String]) -> Result<(), String> {
    let command = arguments.first().ok_or(USAGE)?;
    if command == "ntf" {
        let request = report::Request::parse(&arguments[1..]).map_err(|error| error.to_string())?;
        let figures = report::figures(&request).map_err(|error| error.to_string())?;
        print!("{}", report::text(&figures));
        return Ok(());
    }
    let kit_name = option(arguments, "--kit").ok_or(USAGE)?;
    let kit = kit::by_name(&kit_name).map_err(|error| error.to_string())?;
    match command.as_str() {
        "build" => {
            let out = PathBuf::from(option(arguments, "--out").unwrap_or_else(|| "build".into()));
            let cells = block::all(kit.as_ref()).map_err(|error| error.to_string())?;
            let written = export::write_views(kit.as_ref(), &cells, &out).map_err(|error| error.to_string())?;
            println!("{} files written for {} cells on {}", written.len(), cells.len(), kit.name());
            Ok(())
        }
        "list" => {
            for cell in block::all(kit.as_ref()).map_err(|error| error.to_string())? {
                println!("{}", cell.name);
            }
            Ok(())
        }
        _ => Err(USAGE.into()),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("pisgen: {}", message);
            ExitCode::FAILURE
        }
    }
}
