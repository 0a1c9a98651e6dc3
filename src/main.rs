use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use slate_sampler::devices::characterise;
use slate_sampler::kit::{Kit, KIT_NAME};
use slate_sampler::layout::{self, array};
use slate_sampler::netlist;
use slate_sampler::output::{prepare_dir, write_atomic};
use slate_sampler::sizing::{self, Sizing};
use slate_sampler::{equations, paper, sizer};

/// The cells whose netlists this release can write, besides one strap for each channel.
const NETLISTS: [&str; 6] = [
    netlist::STAGE1,
    netlist::STAGE1_REFERENCE,
    netlist::HOLD,
    netlist::BIAS,
    netlist::STRAP_END,
    netlist::ARRAY,
];

#[derive(Parser)]
#[command(name = "slate", about = "Sample-and-hold array generator for IHP SG13G2", version)]
struct Cli {
    /// Process kit under PDK_ROOT
    #[arg(long, global = true, default_value = KIT_NAME)]
    kit: String,

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the SPICE netlists of the cells
    Netlist(Outputs),
    /// Write the GDS layouts of the cells
    Layout(Outputs),
    /// Measure the device figures at every corner with ngspice
    Devices(characterise::Options),
    /// Print the equations' figures for a sizing at one corner
    Equations(equations::Options),
    /// Recompute the paper's switch criterion on this kit's figures
    Paper(paper::Options),
    /// Choose the least-current sizing that meets every rule at every corner
    Size(sizer::Options),
}

#[derive(Args)]
struct Outputs {
    /// Cell to write; every cell when none is given
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Sizing to read
    #[arg(long, default_value = sizing::DEFAULT_PATH)]
    sizing: PathBuf,
    /// Folder to write into
    #[arg(long)]
    out: Option<PathBuf>,
    /// Channels of the array
    #[arg(long, default_value_t = netlist::CHANNELS)]
    channels: usize,
    /// Write the floorplan's figures to this file as reStructuredText (slate layout)
    #[arg(long)]
    report: Option<PathBuf>,
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("slate: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(cli: Cli) -> Result<(), String> {
    let (outputs, default_out, extension) = match &cli.command {
        Command::Netlist(outputs) => (outputs, "build/spice", "spice"),
        Command::Layout(outputs) => (outputs, "build/gds", "gds"),
        Command::Devices(options) => return characterise::run(&cli.kit, options),
        Command::Equations(options) => return equations::run(&cli.kit, options),
        Command::Paper(options) => return paper::run(&cli.kit, options),
        Command::Size(options) => return sizer::run(&cli.kit, options),
    };
    let layout = matches!(cli.command, Command::Layout(_));
    if outputs.report.is_some() && !layout {
        return Err("--report is written by slate layout".to_string());
    }
    if outputs.channels == 0 {
        return Err("an array needs at least one channel".to_string());
    }
    let kit = Kit::from_env(&cli.kit).map_err(|e| e.to_string())?;
    let sizing = Sizing::read(&outputs.sizing, &kit).map_err(|e| e.to_string())?;

    // Everything is made before the first file is written.
    let out = outputs.out.clone().unwrap_or_else(|| PathBuf::from(default_out));
    let mut files: Vec<(PathBuf, Vec<u8>)> = Vec::new();
    if layout {
        let drawn = array::draw(&kit, &sizing, outputs.channels)?;
        let mut known: Vec<String> = drawn.cells.iter().map(|c| c.name.clone()).collect();
        known.push(array::NAME.to_string());
        for name in chosen_cells(&outputs.cells, &known)? {
            // The array's file holds every leaf cell beside the top cell that places them.
            let cells: Vec<&layout::Cell> = if name == array::NAME {
                drawn.cells.iter().chain([&drawn.top]).collect()
            } else {
                drawn.cells.iter().filter(|c| c.name == name).collect()
            };
            let bytes = layout::gds_bytes(&layout::to_gds(&kit, &cells))?;
            files.push((out.join(format!("{name}.{extension}")), bytes));
        }
        if let Some(report) = &outputs.report {
            let text = drawn.column.report(&outputs.sizing.display().to_string());
            files.push((report.clone(), text.into_bytes()));
        }
    } else {
        let mut known: Vec<String> = NETLISTS.iter().map(|n| n.to_string()).collect();
        known.extend((0..outputs.channels).map(netlist::strap_name));
        for name in chosen_cells(&outputs.cells, &known)? {
            let text = netlist_of(&name, &kit, &sizing, outputs.channels)?;
            files.push((out.join(format!("{name}.{extension}")), text.into_bytes()));
        }
    }

    if let Some(report) = &outputs.report {
        let folder = report
            .parent()
            .filter(|p| !p.as_os_str().is_empty())
            .unwrap_or(Path::new("."));
        if !folder.is_dir() && folder != out.as_path() {
            return Err(format!("the report's folder {} does not exist", folder.display()));
        }
    }
    prepare_dir(&out)?;
    for (path, bytes) in &files {
        write_atomic(path, bytes)?;
        println!("{}", Path::new(path).display());
    }
    Ok(())
}

fn chosen_cells(asked: &[String], known: &[String]) -> Result<Vec<String>, String> {
    if asked.is_empty() {
        return Ok(known.to_vec());
    }
    asked
        .iter()
        .map(|name| {
            known
                .iter()
                .find(|cell| *cell == name)
                .cloned()
                .ok_or_else(|| format!("unknown cell '{name}'; the cells are {}", known.join(", ")))
        })
        .collect()
}

fn netlist_of(cell: &str, kit: &Kit, sizing: &Sizing, channels: usize) -> Result<String, String> {
    match cell {
        netlist::STAGE1 => Ok(netlist::sh_cell(kit, sizing)),
        netlist::STAGE1_REFERENCE => Ok(netlist::sh_cell_ref(kit, sizing)),
        netlist::HOLD => Ok(netlist::hold_cell(kit, sizing)),
        netlist::BIAS => Ok(netlist::bias_tap(sizing)),
        netlist::STRAP_END => Ok(netlist::strap_end(channels)),
        netlist::ARRAY => netlist::sampler_array(kit, sizing, channels),
        other => match (0..channels).find(|k| netlist::strap_name(*k) == other) {
            Some(k) => Ok(netlist::sel_strap(channels, k)),
            None => Err(format!("no netlist for cell '{other}'")),
        },
    }
}
