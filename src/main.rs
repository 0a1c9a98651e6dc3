use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use slate_sampler::devices::characterise;
use slate_sampler::kit::{Kit, KIT_NAME};
use slate_sampler::layout::{self, sh_cell};
use slate_sampler::netlist;
use slate_sampler::output::{prepare_dir, write_atomic};
use slate_sampler::sizing::{self, Sizing};
use slate_sampler::{equations, paper, sizer};

/// The cells whose netlists and layouts this release can write. The reference stage-1
/// cell is written only when the sizing scales its follower.
const NETLISTS: [&str; 5] = [
    netlist::STAGE1,
    netlist::STAGE1_REFERENCE,
    netlist::HOLD,
    netlist::BIAS,
    netlist::ARRAY,
];
const LAYOUTS: [&str; 1] = [sh_cell::NAME];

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
    /// Channels of the array's netlist
    #[arg(long, default_value_t = netlist::CHANNELS)]
    channels: usize,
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
    let known: &[&'static str] = if layout { &LAYOUTS } else { &NETLISTS };
    let kit = Kit::from_env(&cli.kit).map_err(|e| e.to_string())?;
    let sizing = Sizing::read(&outputs.sizing, &kit).map_err(|e| e.to_string())?;
    let mut cells = chosen_cells(&outputs.cells, known)?;
    if outputs.cells.is_empty() && sizing.bias.reference_scale == 1 {
        cells.retain(|cell| *cell != netlist::STAGE1_REFERENCE);
    }

    // Everything is made before the first file is written.
    let mut files = Vec::new();
    for cell in &cells {
        let bytes = if layout {
            layout_of(cell, &kit, &sizing)?
        } else {
            netlist_of(cell, &kit, &sizing, outputs.channels)?.into_bytes()
        };
        files.push((format!("{cell}.{extension}"), bytes));
    }

    let out = outputs.out.clone().unwrap_or_else(|| PathBuf::from(default_out));
    prepare_dir(&out)?;
    for (name, bytes) in &files {
        let path = out.join(name);
        write_atomic(&path, bytes)?;
        println!("{}", Path::new(&path).display());
    }
    Ok(())
}

fn chosen_cells(asked: &[String], known: &[&'static str]) -> Result<Vec<&'static str>, String> {
    if asked.is_empty() {
        return Ok(known.to_vec());
    }
    asked
        .iter()
        .map(|name| {
            known
                .iter()
                .find(|cell| *cell == name)
                .copied()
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
        netlist::ARRAY => netlist::sampler_array(kit, sizing, channels),
        other => Err(format!("no netlist for cell '{other}'")),
    }
}

fn layout_of(cell: &str, kit: &Kit, sizing: &Sizing) -> Result<Vec<u8>, String> {
    match cell {
        sh_cell::NAME => {
            let (drawn, _) = sh_cell::draw(kit, sizing).map_err(|e| format!("{cell}: {e}"))?;
            layout::gds_bytes(&layout::to_gds(kit, &[&drawn]))
        }
        other => Err(format!("no layout for cell '{other}'")),
    }
}
