use std::collections::HashMap;
use std::io::{BufRead, Write};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use super::{Job, JobResult, Measure, POINTS_AFTER_STOP, Tran, Until};
use crate::measure::{Edge, Wave, charge, delay_and_transition, span};
use crate::ngspice::session::Session;

#[derive(Debug, Serialize, Deserialize)]
#[serde(tag = "reply", rename_all = "snake_case")]
pub enum Reply {
    Hello { ngspice_version: String },
    Done { result: JobResult },
    Failed { error: String },
}

/// Runs jobs read as JSON lines on stdin and answers each with one JSON line on stdout.
pub fn serve(dir: &std::path::Path) -> Result<()> {
    std::fs::create_dir_all(dir)?;
    std::env::set_current_dir(dir).with_context(|| format!("cannot enter {}", dir.display()))?;
    let mut session = Session::new()?;
    session.echo_to_stderr(true);
    let stdout = std::io::stdout();
    let mut out = stdout.lock();
    let hello = Reply::Hello { ngspice_version: session.version()? };
    writeln!(out, "{}", serde_json::to_string(&hello)?)?;
    out.flush()?;

    for line in std::io::stdin().lock().lines() {
        let line = line?;
        if line.trim().is_empty() {
            continue;
        }
        let job: Job = serde_json::from_str(&line).context("garbled job line")?;
        let reply = match run(&mut session, &job) {
            Ok(result) => Reply::Done { result },
            Err(error) => Reply::Failed { error: format!("{error:#}") },
        };
        let failed = matches!(reply, Reply::Failed { .. });
        writeln!(out, "{}", serde_json::to_string(&reply)?)?;
        out.flush()?;

        // a failed job may leave ngspice with a half-parsed circuit, so start afresh
        if failed {
            std::process::exit(3);
        }
    }
    Ok(())
}

/// Runs one job on the session. A failed job leaves no circuit loaded, whether its deck did not
/// load or a point failed, so the session can take the next job. The template of the samples goes
/// with the rest and is parsed again by the next sample.
pub fn run(session: &mut Session, job: &Job) -> Result<JobResult> {
    let error = match load_and_run(session, job) {
        Ok(result) => return Ok(result),
        Err(error) => error,
    };
    if !session.is_usable() {
        return Err(error);
    }
    match session.remove_all_circuits() {
        Ok(()) => Err(error),
        Err(removal) => Err(error.context(format!("job {}: its circuits could not be removed: {removal:#}", job.id))),
    }
}

fn load_and_run(session: &mut Session, job: &Job) -> Result<JobResult> {
    let start = session.analysis_seconds()?;
    match job.seed {
        Some(seed) => session.load_sample(&job.deck, seed),
        None => session.load(&job.deck),
    }
    .with_context(|| format!("job {}: deck did not load", job.id))?;

    let mut points = Vec::with_capacity(job.points.len());
    for (index, point) in job.points.iter().enumerate() {
        let is_static = point.measures.iter().any(|m| matches!(m, Measure::Static { .. }));
        if is_static && index + 1 != job.points.len() {
            bail!("job {}: a static measure must be on the last point, because it loads a circuit of its own", job.id);
        }
        let values = run_point(session, &job.deck, point).with_context(|| format!("job {} point {index}", job.id))?;
        points.push(values);
        session.destroy_plots()?;
    }
    let mut searches = Vec::with_capacity(job.searches.len());
    for search in &job.searches {
        searches.push(super::search::run(session, search).with_context(|| format!("job {} search {}", job.id, search.name))?);
    }
    session.remove_circuit()?;
    let analysis_seconds = session.analysis_seconds()? - start;
    Ok(JobResult { points, searches, analysis_seconds })
}

/// The deck again with every node set to its final voltage in the current plot and every input
/// source held at its node's final level; its operating point is the state the transient ended
/// in. Returns the supply's current and the power that the input sources deliver.
fn static_power(session: &mut Session, deck: &str, supply: &str, inputs: &[(String, String)]) -> Result<Vec<f64>> {
    let plot = session.current_plot()?;
    let mut nodesets = Vec::new();
    let mut finals = HashMap::new();
    for name in session.vector_names(&plot)? {
        if name == "time" || name.contains('#') || name.contains('(') {
            continue;
        }
        let value = *session.vector(&name)?.last().context("an empty vector")?;
        nodesets.push(format!(".nodeset v({name})={value:.9e}"));
        finals.insert(name, value);
    }
    let body = deck.trim_end().strip_suffix(".end").context("deck does not end with .end")?;
    let text = format!("{body}{}
.end
", nodesets.join("\n"));
    session.load(&text).context("the operating point deck did not load")?;
    let mut levels = Vec::new();
    for (source, node) in inputs {
        let level = *finals.get(node).with_context(|| format!("no final voltage of {node}"))?;
        session.command(&format!("alter @{source}[pwl] = [ 0 {level:.9e} ]"))?;
        levels.push((source, level));
    }
    session.command("op")?;
    let current = |session: &Session, source: &str| -> Result<f64> {
        session.vector(&format!("{source}#branch"))?.first().copied().context("an empty current")
    };
    let supply_current = current(session, supply)?;
    let mut input_power = 0.0;
    for (source, level) in levels {
        input_power -= level * current(session, source)?;
    }
    session.destroy_plots()?;
    session.remove_circuit()?;
    Ok(vec![supply_current, input_power])
}

/// Drives the loaded circuit to one point and measures it.
pub fn run_point(session: &mut Session, deck: &str, point: &super::Point) -> Result<Vec<Vec<f64>>> {
    if point.tran.until.is_some() && point.measures.iter().any(|m| matches!(m, Measure::Static { .. })) {
        bail!("a static measure reads the state a transient settles in, and a stopped transient ends on an edge");
    }
    for command in &point.commands {
        session.command(command)?;
    }
    let tran = &point.tran;
    let time = match &tran.until {
        None => {
            session.command(&tran_line(tran))?;
            let time = session.vector("time")?;
            if !reached(&time, tran.stop) {
                bail!("transient ended before {:e} s", tran.stop);
            }
            time
        }
        Some(until) => run_until(session, tran, until)?,
    };
    let mut vectors: HashMap<&str, Vec<f64>> = HashMap::new();
    for measure in &point.measures {
        for name in measure.vectors() {
            if !vectors.contains_key(name) {
                vectors.insert(name, session.vector(name)?);
            }
        }
    }

    let mut values = Vec::with_capacity(point.measures.len());
    for measure in &point.measures {
        values.push(match measure {
            Measure::Edge { input, input_edge, output, output_edge, after, settle_by, thresholds } => {
                let input_wave = Wave::new(&time, &vectors[input.as_str()])?;
                let output_wave = Wave::new(&time, &vectors[output.as_str()])?;
                let edge = delay_and_transition(
                    &input_wave,
                    *input_edge,
                    &output_wave,
                    *output_edge,
                    point.vdd,
                    thresholds,
                    *after,
                    *settle_by,
                )
                .with_context(|| format!("{output} after {input} at {after:e} s"))?;
                vec![edge.delay, edge.transition]
            }
            Measure::Charge { current, from, to } => {
                let wave = Wave::new(&time, &vectors[current.as_str()])?;
                vec![charge(&wave, *from, *to)?]
            }
            Measure::Static { supply, inputs } => static_power(session, deck, supply, inputs)?,
            Measure::Span { node, from, to } => {
                let wave = Wave::new(&time, &vectors[node.as_str()])?;
                let (low, high) = span(&wave, *from, *to)?;
                vec![low, high]
            }
        });
    }
    Ok(values)
}

fn tran_line(tran: &Tran) -> String {
    format!("tran {:e} {:e} 0 {:e}", tran.step, tran.stop, tran.max_step)
}

fn reached(time: &[f64], stop: f64) -> bool {
    time.last().is_some_and(|&t| t >= stop * (1.0 - 1e-9))
}

/// Runs the transient until `until` holds and then POINTS_AFTER_STOP solver points more, or to
/// `tran.stop` when that comes first, and returns its time vector. The stops it sets are deleted
/// again whatever happens, so that none reaches the next point.
fn run_until(session: &mut Session, tran: &Tran, until: &Until) -> Result<Vec<f64>> {
    let mut stops = Vec::new();
    let outcome = stopped_transient(session, tran, until, &mut stops);
    let mut cleared = Ok(());
    for number in stops {
        if let Err(error) = session.delete_stop(number) {
            cleared = Err(error);
        }
    }
    match (outcome, cleared) {
        (Ok(time), Ok(())) => Ok(time),
        (Ok(_), Err(error)) => Err(error.context("the stops of the transient could not be deleted")),
        (Err(error), Ok(())) => Err(error),
        (Err(error), Err(deletion)) => Err(error.context(format!("its stops could not be deleted either: {deletion:#}"))),
    }
}

fn stopped_transient(session: &mut Session, tran: &Tran, until: &Until, stops: &mut Vec<u32>) -> Result<Vec<f64>> {
    let Until { armed, node, edge, level } = until;
    if !(0.0..tran.stop).contains(armed) || !level.is_finite() {
        bail!("stop condition on {node} armed at {armed:e} s at {level:e} V does not fit a transient to {:e} s", tran.stop);
    }
    if node.is_empty() || !node.chars().all(|c| c.is_ascii_alphanumeric() || "_.#".contains(c)) {
        bail!("stop condition on `{node}`, which is not a node name");
    }
    let (operator, passed) = match edge {
        Edge::Rise => ("gt", "rose above"),
        Edge::Fall => ("lt", "fell below"),
    };
    let past = |value: f64| match edge {
        Edge::Rise => value > *level,
        Edge::Fall => value < *level,
    };

    // The level goes first: ngspice sets a solver breakpoint at the time of a stop whose first
    // test is on time, which would move every later point away from the unstopped transient's.
    // A stop that holds at the last point leaves ngspice's pause flag set, and the next transient
    // of any circuit then pauses after its first point, so both stops end short of the stop time.
    let short_of_end = tran.stop - 1e-3 * tran.max_step;
    let condition = format!("when v({node}) {operator} {level:e} when time gt {armed:e} when time lt {short_of_end:e}");
    stops.push(session.add_stop(&condition)?);
    session.command(&tran_line(tran))?;
    let time = session.vector("time")?;
    let values = session.vector(node)?;
    if reached(&time, tran.stop) {
        if !time.iter().zip(&values).any(|(&t, &v)| t > *armed && past(v)) {
            bail!("{node} never {passed} {level:e} V after {armed:e} s, so the transient ran to its stop at {:e} s", tran.stop);
        }
        return Ok(time);
    }

    // ngspice reads a number a unit or so in the last place away from ours at times (102 of 300
    // random times through `let`), and the solver point at the end of a ramp sits that close to
    // the corner's written time (7.458333000000001e-10 s for 7.458333e-10), so the armed time is
    // checked with a margin.
    let (Some(&last_time), Some(&last_value)) = (time.last(), values.last()) else {
        bail!("the transient stopped before its first point");
    };
    if !past(last_value) || last_time < armed * (1.0 - 1e-12) {
        bail!(
            "transient ended at {last_time:e} s, before its stop at {:e} s, with {node} at {last_value:e} V, which does not meet its condition ({passed} {level:e} V after {armed:e} s)",
            tran.stop
        );
    }
    let first = time.len() - 1;

    // three more points
    let count = time.len() + POINTS_AFTER_STOP;
    let armed_stop = *stops.last().expect("the stop just added");
    session.delete_stop(armed_stop)?;
    stops.pop();
    stops.push(session.add_stop(&format!("after {count} when time lt {short_of_end:e}"))?);
    session.command("resume")?;
    let time = session.vector("time")?;
    if time.len() != count && !reached(&time, tran.stop) {
        bail!("transient resumed after point {first} ended with {} points, not {count}", time.len());
    }
    Ok(time)
}
