use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "invarro", about = "Liberty characterisation of sky130_fd_sc_hd cells with ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise a cell list and write its Liberty file
    Characterise {
        cell_list: PathBuf,
        /// Worker processes, one simulator each (default: the core count)
        #[arg(long)]
        jobs: Option<usize>,
        /// Folder of cached results
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
    },
    /// Run jobs read as JSON lines on stdin (started by characterise)
    Worker {
        #[arg(long)]
        dir: PathBuf,
    },
    /// Time dfrtp_4's kit grid against one ngspice process a point, with 1, 2 and 4 workers
    Benchmark {
        #[arg(long, default_value = "1,2,4")]
        workers: String,
    },
}

fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

fn cores() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Worker { dir } => invarro::jobs::worker::serve(&dir).map(|_| ExitCode::SUCCESS),
        Command::Characterise { cell_list, jobs, cache } => characterise(cell_list, jobs.unwrap_or_else(cores), cache),
        Command::Benchmark { workers } => invarro::benchmark::run(&workers, &pdk_root()).map(|_| ExitCode::SUCCESS),
    };
    match result {
        Ok(code) => code,
        Err(error) => {
            eprintln!("invarro: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn characterise(cell_list: PathBuf, jobs: usize, cache: PathBuf) -> anyhow::Result<ExitCode> {
    let options = invarro::characterise::Options {
        cell_list,
        root: std::env::current_dir()?,
        pdk_root: pdk_root(),
        exe: std::env::current_exe()?,
        jobs,
        cache,
    };
    let outcome = invarro::characterise::run(&options)?;
    eprintln!(
        "wrote {} ({} transients, {} jobs simulated, {} from the cache); report {}",
        outcome.library.display(),
        outcome.transients,
        outcome.simulated_jobs,
        outcome.cached_jobs,
        outcome.report.display()
    );
    if outcome.left_out.is_empty() {
        return Ok(ExitCode::SUCCESS);
    }
    for (cell, reason) in &outcome.left_out {
        eprintln!("left out {cell}: {reason}");
    }
    Ok(ExitCode::from(3))
}
