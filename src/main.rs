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
    /// Recompute early and late at one point of each table from the cached samples, and compare them with the written library and with OpenSTA's read-back
    CheckEarlyLate {
        cell_list: PathBuf,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
    },
    /// Compare every sigma table at three points off the grid with a fresh Monte Carlo run, and write the library again without a cell that misses
    CheckSigma {
        cell_list: PathBuf,
        /// Worker processes, one simulator each (default: the core count)
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
    },
    /// Run jobs read as JSON lines on stdin (started by characterise)
    Worker {
        #[arg(long)]
        dir: PathBuf,
    },
    /// Write the report of how the kit switches mismatch and global variation, with its measured facts
    KitReport {
        /// Report to write
        #[arg(long, default_value = "doc/kit_variation.md")]
        out: PathBuf,
        /// Cell list whose decks and netlists the measurements use
        #[arg(long, default_value = "cells/sample.toml")]
        cell_list: PathBuf,
        /// Device instances of the threshold spread, and the base of the pair samples
        #[arg(long, default_value_t = 300)]
        samples: usize,
        /// Mismatch samples of the solver floor
        #[arg(long, default_value_t = 200)]
        floor_samples: usize,
    },
    /// Measure the solver floor and the centre rule of each cell's sample deck at each step fraction over its whole grid
    FloorStudy {
        #[arg(long, default_value = "cells/sample.toml")]
        cell_list: PathBuf,
        /// Shares of each point's output transition to try as its largest step
        #[arg(long, value_delimiter = ',', default_value = "0.1,0.15,0.2")]
        fractions: Vec<f64>,
        /// Mismatch samples of each cell, as CELL=COUNT
        #[arg(long, value_delimiter = ',', default_value = "sky130_fd_sc_hd__inv_1=200,sky130_fd_sc_hd__dfrtp_4=50")]
        samples: Vec<String>,
        /// Samples of the deck before the lean timeline, for its cost
        #[arg(long, default_value_t = 4)]
        baseline_samples: usize,
        /// Folder for the tables, the summary and the nominal run
        #[arg(long, default_value = "build/floor-study")]
        out: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
    },
    /// Measure how the floor and centre ratios of chosen sample points fall as their largest step is halved
    ConvergenceStudy {
        #[arg(long, default_value = "cells/sample.toml")]
        cell_list: PathBuf,
        /// Points as CELL=SLEW:LOAD, in ns and pF
        #[arg(
            long,
            value_delimiter = ',',
            default_value = "sky130_fd_sc_hd__inv_1=0.122474:0.00133517,sky130_fd_sc_hd__inv_1=0.01:0.0005,sky130_fd_sc_hd__inv_1=0.0230506:0.0005,sky130_fd_sc_hd__inv_1=0.0531329:0.0005,sky130_fd_sc_hd__dfrtp_4=0.122474:0.0005,sky130_fd_sc_hd__dfrtp_4=0.01:0.0005"
        )]
        points: Vec<String>,
        /// Largest steps of the sample transients, coarse to fine, in ps
        #[arg(long, value_delimiter = ',', default_value = "10,5,2.5,1.25,0.625")]
        steps: Vec<f64>,
        /// Mismatch samples of each cell, as CELL=COUNT
        #[arg(long, value_delimiter = ',', default_value = "sky130_fd_sc_hd__inv_1=200,sky130_fd_sc_hd__dfrtp_4=50")]
        samples: Vec<String>,
        /// Folder for the tables and the nominal run
        #[arg(long, default_value = "build/convergence")]
        out: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
    },
    /// Compare inv_1's delay sigma at one point, from the threshold sensitivity of each transistor, with the library's sigma tables
    Sensitivity {
        cell_list: PathBuf,
        /// Mismatch samples of the same point to print beside it, through the workers (none by default)
        #[arg(long, default_value_t = 0)]
        monte_carlo: usize,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
    },
    /// Time dfrtp_4's kit grid against one ngspice process a point, with 1, 2 and 4 workers
    Benchmark {
        #[arg(long, default_value = "1,2,4")]
        workers: String,
    },
    /// Draw error histograms of a signoff run folder against the kit's tt tables, and summarise them
    Histograms {
        /// Signoff run folder, such as build/signoff/release
        signoff_dir: PathBuf,
        /// Folder for the SVG files and summary.md
        out_dir: PathBuf,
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
        Command::CheckEarlyLate { cell_list, cache } => check_early_late(cell_list, cache),
        Command::CheckSigma { cell_list, jobs, cache } => Ok(check_sigma(cell_list, jobs.unwrap_or_else(cores), cache)),
        Command::KitReport { out, cell_list, samples, floor_samples } => kit_report(&out, cell_list, samples, floor_samples).map(|_| ExitCode::SUCCESS),
        Command::FloorStudy { cell_list, fractions, samples, baseline_samples, out, jobs, cache } => {
            floor_study(cell_list, &fractions, &samples, baseline_samples, &out, jobs.unwrap_or_else(cores), cache).map(|_| ExitCode::SUCCESS)
        }
        Command::ConvergenceStudy { cell_list, points, steps, samples, out, jobs, cache } => {
            convergence_study(cell_list, &points, &steps, &samples, &out, jobs.unwrap_or_else(cores), cache).map(|_| ExitCode::SUCCESS)
        }
        Command::Sensitivity { cell_list, monte_carlo, jobs, cache } => Ok(sensitivity(cell_list, monte_carlo, jobs.unwrap_or_else(cores), cache)),
        Command::Benchmark { workers } => invarro::benchmark::run(&workers, &pdk_root()).map(|_| ExitCode::SUCCESS),
        Command::Histograms { signoff_dir, out_dir } => invarro::histograms::run(&signoff_dir, &out_dir).map(|outcome| {
            print!("{}", outcome.summary);
            ExitCode::SUCCESS
        }),
    };
    match result {
        Ok(code) => code,
        Err(error) => {
            eprintln!("invarro: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn floor_study(cell_list: PathBuf, fractions: &[f64], samples: &[String], baseline: usize, out: &std::path::Path, jobs: usize, cache: PathBuf) -> anyhow::Result<()> {
    use anyhow::Context;
    let mut counts = Vec::new();
    for pair in samples {
        let (cell, count) = pair.split_once('=').with_context(|| format!("`{pair}` is no CELL=COUNT"))?;
        counts.push((cell.to_string(), count.parse::<usize>().with_context(|| format!("`{pair}` has no count"))?));
    }
    let options = run_options(cell_list, jobs, cache, Some(out.join("nominal")))?;
    let summary = invarro::variation::sample_floor::study(&options, fractions, &counts, baseline, out)?;
    println!("{summary}");
    Ok(())
}

fn convergence_study(cell_list: PathBuf, points: &[String], steps: &[f64], samples: &[String], out: &std::path::Path, jobs: usize, cache: PathBuf) -> anyhow::Result<()> {
    use anyhow::Context;
    use invarro::variation::sample_floor::{convergence_study, parse_point};
    let points = points.iter().map(|text| parse_point(text)).collect::<anyhow::Result<Vec<_>>>()?;
    let mut counts = Vec::new();
    for pair in samples {
        let (cell, count) = pair.split_once('=').with_context(|| format!("`{pair}` is no CELL=COUNT"))?;
        counts.push((cell.to_string(), count.parse::<usize>().with_context(|| format!("`{pair}` has no count"))?));
    }
    let steps: Vec<f64> = steps.iter().map(|ps| ps * 1e-12).collect();
    let options = run_options(cell_list, jobs, cache, Some(out.join("nominal")))?;
    let table = convergence_study(&options, &points, &steps, &counts, out)?;
    println!("{table}");
    Ok(())
}

fn run_options(cell_list: PathBuf, jobs: usize, cache: PathBuf, out: Option<PathBuf>) -> anyhow::Result<invarro::characterise::Options> {
    Ok(invarro::characterise::Options { cell_list, root: std::env::current_dir()?, pdk_root: pdk_root(), exe: std::env::current_exe()?, jobs, cache, out })
}

fn sensitivity(cell_list: PathBuf, samples: usize, jobs: usize, cache: PathBuf) -> ExitCode {
    let outcome = run_options(cell_list, jobs, cache, None).and_then(|options| invarro::variation::sensitivity::run(&options, samples));
    match outcome {
        Ok(outcome) if outcome.failures.is_empty() => {
            print!("{}", outcome.text);
            println!("sensitivity: pass");
            ExitCode::SUCCESS
        }
        Ok(outcome) => {
            print!("{}", outcome.text);
            println!("sensitivity: FAIL {}", outcome.failures.join("; "));
            ExitCode::FAILURE
        }
        Err(error) => {
            println!("sensitivity: FAIL {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn characterise(cell_list: PathBuf, jobs: usize, cache: PathBuf) -> anyhow::Result<ExitCode> {
    let options = run_options(cell_list, jobs, cache, None)?;
    let outcome = invarro::characterise::run(&options)?;
    eprintln!(
        "wrote {} (sha256 {}, {} transients, {} jobs simulated, {} from the cache); report {}",
        outcome.library.display(),
        outcome.library_digest,
        outcome.transients,
        outcome.simulated_jobs,
        outcome.cached_jobs,
        outcome.report.display()
    );
    for (cell, reason) in &outcome.sigma_left_out {
        eprintln!("sigma left out {cell}: {reason}");
    }
    if outcome.left_out.is_empty() {
        return Ok(ExitCode::SUCCESS);
    }
    for (cell, reason) in &outcome.left_out {
        eprintln!("left out {cell}: {reason}");
    }
    Ok(ExitCode::from(3))
}

fn check_early_late(cell_list: PathBuf, cache: PathBuf) -> anyhow::Result<ExitCode> {
    let options = run_options(cell_list, 1, cache, None)?;
    match invarro::characterise::early_late::check(&options) {
        Ok(lines) => {
            for line in lines {
                println!("{line}");
            }
            Ok(ExitCode::SUCCESS)
        }
        Err(error) => {
            let text = format!("{error:#}");
            if text.starts_with("early-late: FAIL") {
                println!("{text}");
            } else {
                println!("early-late: FAIL the check could not run: {text}");
            }
            Ok(ExitCode::FAILURE)
        }
    }
}

/// Exit 0 when every class passes, 3 when cells missed and the library was written again
/// without them, 1 when the check could not run.
fn check_sigma(cell_list: PathBuf, jobs: usize, cache: PathBuf) -> ExitCode {
    use invarro::characterise::fresh::{MISS, UNDECIDED, check};
    let checked = match run_options(cell_list, jobs, cache, None).and_then(|options| check(&options)) {
        Ok(checked) => checked,
        Err(error) => {
            println!("{UNDECIDED}: {error:#}");
            return ExitCode::FAILURE;
        }
    };
    for line in &checked.lines {
        println!("{line}");
    }
    if checked.misses.is_empty() {
        println!("check-sigma: pass");
        return ExitCode::SUCCESS;
    }
    for (cell, error) in &checked.misses {
        println!("{MISS}: {cell} is left out: {error}");
    }
    for row in &checked.rows {
        println!("check-sigma: its row for signoff/pending: {row}");
    }
    if let Some(library) = &checked.rewritten {
        println!("check-sigma: wrote {} again without {}", library.display(), checked.misses.iter().map(|(cell, _)| cell.as_str()).collect::<Vec<_>>().join(", "));
    }
    ExitCode::from(3)
}

fn kit_report(out: &std::path::Path, cell_list: PathBuf, samples: usize, floor_samples: usize) -> anyhow::Result<()> {
    use anyhow::Context;
    use invarro::characterise::{Options, Tolerances, prepare};

    let root = std::env::current_dir()?;
    let pdk_root = pdk_root();
    let started = std::time::Instant::now();

    // the tree as the run starts
    let commit = std::process::Command::new("git")
        .args(["describe", "--always", "--dirty", "--abbrev=7"])
        .output()
        .ok()
        .filter(|output| output.status.success())
        .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
        .unwrap_or_else(|| "outside a git checkout".to_string());

    // what the kit's files say
    let report = invarro::variation::report::KitReport::read(&pdk_root, &["tt", "tt_mm", "mc"], &invarro::variation::report::RELEASE_CELLS)?;

    // the list's decks on netlists extracted into the report's own folder, once
    let work = root.join("build/kit_report");
    let options = Options {
        cell_list: cell_list.clone(),
        root: root.clone(),
        pdk_root: pdk_root.clone(),
        exe: std::env::current_exe()?,
        jobs: 1,
        cache: work.join("cache"),
        out: Some(work.clone()),
    };
    let prepared = prepare(&options)?;

    // what ngspice does with them
    let mut session = invarro::ngspice::Session::new()?;
    let facts_options = invarro::variation::facts::FactsOptions { pdk_root: pdk_root.clone(), root: root.clone(), samples, work };
    let facts = invarro::variation::facts::measure_all(&mut session, &facts_options, &prepared)?;
    let floor = invarro::variation::floor::measure(&mut session, &prepared, &Tolerances::NOMINAL, floor_samples)?;

    let date = std::process::Command::new("date").args(["-u", "+%Y-%m-%d"]).output().context("running date")?;
    let command = format!(
        "invarro kit-report --out {} --cell-list {} --samples {samples} --floor-samples {floor_samples}",
        out.display(),
        cell_list.display()
    );

    let mut text = String::from("# Mismatch and process variation in the sky130A models\n\n");
    text.push_str(&format!(
        "Generated by `{command}` (src/variation/report.rs, src/variation/facts.rs, src/variation/floor.rs) at commit {commit} on {}, \
         in {:.0} s. Do not edit it by hand; run the command again from the project's root.\n\n",
        String::from_utf8_lossy(&date.stdout).trim(),
        started.elapsed().as_secs_f64()
    ));
    text.push_str(&report.markdown());
    text.push_str("\n# Measured behaviour under ngspice\n\n");
    text.push_str(&facts);
    text.push_str("\n## Solver floor of the sample deck\n\n");
    text.push_str(&floor.markdown());

    if let Some(folder) = out.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(out, text).with_context(|| format!("cannot write {}", out.display()))?;
    eprintln!("wrote {} in {:.0} s", out.display(), started.elapsed().as_secs_f64());
    if !floor.floor.pass() {
        anyhow::bail!("the solver floor fails (worst ratio {:.4})", floor.floor.worst().ratio);
    }
    Ok(())
}
