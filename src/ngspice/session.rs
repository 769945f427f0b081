use std::cell::Cell;
use std::collections::VecDeque;
use std::env;
use std::ffi::{CStr, CString};
use std::fs;
use std::marker::PhantomData;
use std::os::raw::{c_char, c_int, c_long, c_void};
use std::path::{Path, PathBuf};
use std::ptr;
use std::sync::atomic::{AtomicBool, AtomicI32, AtomicU64, Ordering};
use std::sync::{Mutex, MutexGuard};

use anyhow::{Context, Result, anyhow, bail};

use super::ffi;
use crate::deck::include_target;
use crate::scratch::ScratchFolder;

const TAIL_LINES: usize = 20;
const LOG_CAPACITY: usize = 20_000;
const CONTINUATION_LINES: usize = 2;
const INCLUDE_DEPTH: usize = 32;
const COMMAND_LIMIT: usize = 1024;

// Lines that void a call; matched against the lowercased text after the stream prefix
const ERROR_PREFIXES: &[&str] = &["error", "fatal error"];
const ERROR_FRAGMENTS: &[&str] = &[
    "could not find include file",
    "unknown subckt",
    "can't find model",
    "is not a valid",
    "undefined parameter",
    "timestep too small",
    "simulation(s) aborted",
    "doanalyses:",
    "dc solution failed",
    "no such command available",
];

// A stop condition pauses the analysis with a line that the fragments above would take for an error
const PAUSE: &str = "doanalyses: pause requested";

static STARTED: AtomicBool = AtomicBool::new(false);
static SHARED: Shared = Shared {
    journal: Mutex::new(Journal::new()),
    status: Mutex::new(String::new()),
    exited: AtomicBool::new(false),
    exit_status: AtomicI32::new(0),
    exit_on_quit: AtomicBool::new(false),
    data_points: AtomicU64::new(0),
    background: AtomicBool::new(false),
    echo: AtomicBool::new(false),
};

struct Shared {
    journal: Mutex<Journal>,
    status: Mutex<String>,
    exited: AtomicBool,
    exit_status: AtomicI32,
    exit_on_quit: AtomicBool,
    data_points: AtomicU64,
    background: AtomicBool,
    echo: AtomicBool,
}

struct Journal {
    lines: VecDeque<String>,
    received: usize,
    errors: Vec<String>,
    follow: usize,
}

impl Journal {
    const fn new() -> Journal {
        Journal {
            lines: VecDeque::new(),
            received: 0,
            errors: Vec::new(),
            follow: 0,
        }
    }

    fn push(&mut self, line: String) {
        // Classify on arrival so an error is kept even after its line leaves the ring
        if is_error(&line) {
            self.errors.push(body(&line).to_string());
            self.follow = CONTINUATION_LINES;
        } else if self.follow > 0 && line.starts_with("stderr ") {
            self.errors.push(format!("  {}", body(&line)));
            self.follow -= 1;
        } else {
            self.follow = 0;
        }

        if self.lines.len() == LOG_CAPACITY {
            self.lines.pop_front();
        }
        self.lines.push_back(line);
        self.received += 1;
    }

    fn begin(&mut self) {
        self.errors.clear();
        self.follow = 0;
    }

    fn since(&self, mark: usize) -> impl Iterator<Item = &str> {
        let held_from = self.received - self.lines.len();
        self.lines
            .iter()
            .skip(mark.saturating_sub(held_from))
            .map(String::as_str)
    }

    fn tail(&self, count: usize) -> String {
        let skip = self.lines.len().saturating_sub(count);
        self.lines
            .iter()
            .skip(skip)
            .map(String::as_str)
            .collect::<Vec<_>>()
            .join("\n")
    }
}

fn lock<T>(mutex: &Mutex<T>) -> MutexGuard<'_, T> {
    mutex
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
}

unsafe fn text(raw: *const c_char) -> String {
    if raw.is_null() {
        String::new()
    } else {
        unsafe { CStr::from_ptr(raw) }
            .to_string_lossy()
            .into_owned()
    }
}

// Callbacks
unsafe extern "C" fn send_char(raw: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = unsafe { text(raw) };

    // a worker keeps the simulator's output in its log file, which outlives a crash
    if SHARED.echo.load(Ordering::Relaxed) {
        eprintln!("{line}");
    }
    lock(&SHARED.journal).push(line);
    0
}

unsafe extern "C" fn send_stat(raw: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    *lock(&SHARED.status) = unsafe { text(raw) };
    0
}

unsafe extern "C" fn controlled_exit(
    status: c_int,
    _immediate: bool,
    quit: bool,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    SHARED.exit_status.store(status, Ordering::SeqCst);
    SHARED.exit_on_quit.store(quit, Ordering::SeqCst);
    SHARED.exited.store(true, Ordering::SeqCst);
    0
}

unsafe extern "C" fn send_data(
    _values: *mut ffi::VecValuesAll,
    _count: c_int,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    SHARED.data_points.fetch_add(1, Ordering::Relaxed);
    0
}

unsafe extern "C" fn send_init_data(
    _info: *mut ffi::VecInfoAll,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    SHARED.data_points.store(0, Ordering::Relaxed);
    0
}

unsafe extern "C" fn background_running(running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    SHARED.background.store(running, Ordering::SeqCst);
    0
}

pub struct Session {
    dead: bool,
    removed_analysis_seconds: f64,
    sourcepath: String,
    // deck text of the circuit that `mc_source` copies for every sample
    template: Option<String>,
    // ngGet_Vec_Info answers through one static struct, so a session must not be shared
    // between threads
    _not_sync: PhantomData<Cell<()>>,
}

impl Session {
    pub fn new() -> Result<Session> {
        if STARTED.swap(true, Ordering::SeqCst) {
            bail!(
                "an ngspice session was already started in this process; libngspice holds only one"
            );
        }

        let mut session = Session {
            dead: false,
            removed_analysis_seconds: 0.0,
            sourcepath: String::new(),
            template: None,
            _not_sync: PhantomData,
        };

        // libngspice 45 on Linux sources ./.spiceinit, else the one in the passwd home (not
        // $HOME); ngSpice_nospiceinit crashes before init and is ignored on POSIX anyway.
        // So initialise from a private folder that holds an empty .spiceinit.
        session.begin();
        let rc = with_empty_spiceinit(|| unsafe {
            ffi::ngSpice_Init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                Some(send_data),
                Some(send_init_data),
                Some(background_running),
                ptr::null_mut(),
            )
        })?;
        session.finish("ngSpice_Init", rc)?;

        // What the sky130 spiceinit would set: BSIM nf/w handling and no model checks
        for setting in [
            "set num_threads=1",
            "set ngbehavior=hsa",
            "set ng_nomodcheck",
        ] {
            session.command(setting)?;
        }

        let sourcepath = session.output_of("echo $sourcepath")?;
        session.sourcepath = sourcepath
            .iter()
            .map(|line| body(line).trim())
            .collect::<Vec<_>>()
            .join(" ");
        Ok(session)
    }

    pub fn load(&mut self, deck: &str) -> Result<()> {
        self.check_alive()?;
        if !deck
            .lines()
            .any(|line| line.trim().eq_ignore_ascii_case(".end"))
        {
            bail!("deck has no .end line, so ngspice would wait for more input");
        }

        // Loading takes the current circuit's stored deck away, and mc_source on a template
        // without one ends ngspice, so a template that is current goes first
        if self.template.is_some() && self.circuit_count()? == 1 {
            self.remove_circuit()?;
        }

        let prepared = prepare_deck(deck)?;
        let lines = prepared
            .iter()
            .map(|line| CString::new(line.as_str()))
            .collect::<Result<Vec<_>, _>>()
            .context("deck contains a NUL byte")?;
        let mut pointers: Vec<*mut c_char> = lines
            .iter()
            .map(|line| line.as_ptr() as *mut c_char)
            .collect();
        pointers.push(ptr::null_mut());

        self.begin();
        let rc = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        let loaded = self.finish("loading the deck", rc);

        // ngspice appends the folder of every file it includes to sourcepath and never drops
        // one, so each later include searches a longer list
        if self.is_usable() && prepared.iter().any(|line| include_target(line).is_some()) {
            let restore = format!("set sourcepath = ( {} )", self.sourcepath);
            self.command(&restore)?;
        }
        loaded
    }

    pub fn command(&mut self, command: &str) -> Result<()> {
        self.check_alive()?;
        if command.trim_start().to_ascii_lowercase().starts_with("bg_") {
            bail!(
                "`{command}` would run in ngspice's background thread; commands run in the foreground here"
            );
        }

        // runc copies a command into a 1024-byte buffer and cuts the rest off without a word
        if command.len() >= COMMAND_LIMIT {
            bail!(
                "command of {} bytes is longer than ngspice accepts ({COMMAND_LIMIT})",
                command.len()
            );
        }

        let owned = CString::new(command).context("command contains a NUL byte")?;
        self.begin();
        let rc = unsafe { ffi::ngSpice_Command(owned.as_ptr() as *mut c_char) };
        self.finish(&format!("command `{command}`"), rc)
    }

    /// Copy of the real data of a vector in the current plot.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        self.check_alive()?;
        let owned = CString::new(name).context("vector name contains a NUL byte")?;
        let info = unsafe { ffi::ngGet_Vec_Info(owned.as_ptr() as *mut c_char) };
        if info.is_null() {
            bail!("vector {name} not found in plot {}", current_plot());
        }

        let info = unsafe { &*info };
        if info.v_realdata.is_null() {
            bail!("vector {name} in plot {} has no real data", current_plot());
        }
        let length = usize::try_from(info.v_length)
            .map_err(|_| anyhow!("vector {name} reports length {}", info.v_length))?;
        Ok(unsafe { std::slice::from_raw_parts(info.v_realdata, length) }.to_vec())
    }

    pub fn current_plot(&self) -> Result<String> {
        self.check_alive()?;
        Ok(current_plot())
    }

    pub fn plots(&self) -> Result<Vec<String>> {
        self.check_alive()?;
        Ok(unsafe { strings(ffi::ngSpice_AllPlots()) })
    }

    pub fn vector_names(&self, plot: &str) -> Result<Vec<String>> {
        self.check_alive()?;
        let owned = CString::new(plot).context("plot name contains a NUL byte")?;
        let list = unsafe { ffi::ngSpice_AllVecs(owned.as_ptr() as *mut c_char) };
        if list.is_null() {
            bail!("plot {plot} does not exist or holds no vectors");
        }
        Ok(unsafe { strings(list) })
    }

    pub fn destroy_plots(&mut self) -> Result<()> {
        self.command("destroy all")
    }

    /// Removes the current circuit. Once only the template of the samples is left, that is
    /// the one removed.
    pub fn remove_circuit(&mut self) -> Result<()> {
        if let Some(seconds) = self.circuit_analysis_seconds()? {
            self.removed_analysis_seconds += seconds;
        }
        if self.template.is_some() && self.circuit_count()? <= 1 {
            self.template = None;
        }
        self.command("remcirc")
    }

    /// Removes every circuit, the template of the samples among them.
    pub fn remove_all_circuits(&mut self) -> Result<()> {
        let count = self.circuit_count()?;
        for _ in 0..count {
            self.remove_circuit()?;
        }
        let left = self.circuit_count()?;
        if left > 0 {
            bail!("{left} of {count} circuits are still loaded after {count} remcirc commands");
        }
        Ok(())
    }

    /// Parses the deck afresh with the mismatch draws of `seed`, as a new current circuit that
    /// `remove_circuit` drops after the sample.
    ///
    /// The first sample of a deck loads it once as a template, and every sample is then
    /// `setseed` and `mc_source`, which parses the template's stored deck again without reading
    /// a file. It draws what `setseed` and a fresh load of the deck draw. `mc_source` copies
    /// whatever circuit is current and says nothing when there is none, so the circuits are
    /// counted before and after it. A deck that `load` parses while the template is the only
    /// circuit drops the template, and the next sample parses it again.
    pub fn load_sample(&mut self, deck: &str, seed: u64) -> Result<()> {
        self.check_alive()?;
        if seed > i32::MAX as u64 {
            bail!("seed {seed} is past what setseed reads (a C int)");
        }

        // template
        let circuits = self.circuit_count()?;
        let current = self.template.as_deref() == Some(deck) && circuits == 1;
        if !current {
            match (&self.template, circuits) {
                (_, 0) => {}
                (Some(_), 1) => self.remove_circuit()?,
                _ => bail!(
                    "ngspice holds {circuits} circuits where a sample expects at most its template; the previous circuit must be removed first"
                ),
            }
            self.template = None;
            self.load(deck).context("loading the template of the samples")?;
            self.template = Some(deck.to_string());
        }

        // sample
        self.command(&format!("setseed {seed}"))?;
        self.command("mc_source")?;
        let after = self.circuit_count()?;
        if after != 2 {
            bail!("mc_source left {after} circuits loaded instead of the template and the sample of seed {seed}");
        }
        Ok(())
    }

    /// Saves and stops of the current circuit as `status` lists them, each with its number.
    pub fn debugs(&mut self) -> Result<Vec<(u32, String)>> {
        let output = self.output_of("status")?;
        let mut debugs = Vec::new();
        for line in &output {
            let text = body(line).trim();
            if text.is_empty() {
                continue;
            }
            let (number, rest) = text.split_once(char::is_whitespace).unwrap_or((text, ""));
            let number = number
                .parse::<u32>()
                .with_context(|| format!("cannot read `{text}` in the answer to status"))?;
            debugs.push((number, rest.trim().to_string()));
        }
        Ok(debugs)
    }

    /// Adds `stop CONDITION` to the current circuit and returns the number that ngspice gave it.
    /// ngspice answers a condition it cannot parse with a line that is no error, so the stop is
    /// looked for in `status` afterwards.
    pub fn add_stop(&mut self, condition: &str) -> Result<u32> {
        let before: Vec<u32> = self.debugs()?.into_iter().map(|(number, _)| number).collect();
        let added = self.command(&format!("stop {condition}"));
        let new: Vec<u32> = self
            .debugs()?
            .into_iter()
            .map(|(number, _)| number)
            .filter(|number| !before.contains(number))
            .collect();
        if let (Ok(()), [number]) = (&added, new.as_slice()) {
            return Ok(*number);
        }

        for &number in &new {
            self.delete_stop(number)?;
        }
        added?;
        bail!(
            "`stop {condition}` added {} entries to status instead of one\n--- last {TAIL_LINES} lines from ngspice ---\n{}",
            new.len(),
            self.log_tail(TAIL_LINES)
        )
    }

    /// Deletes one stop by its number. `delete all` would also drop the deck's `.save` lines,
    /// and the next transient would then save every node.
    pub fn delete_stop(&mut self, number: u32) -> Result<()> {
        self.command(&format!("delete {number}"))?;
        if self.debugs()?.iter().any(|(listed, _)| *listed == number) {
            bail!("stop {number} is still listed after `delete {number}`");
        }
        Ok(())
    }

    pub fn version(&mut self) -> Result<String> {
        let output = self.output_of("version")?;
        output
            .iter()
            .map(|line| body(line).trim_start_matches('*').trim())
            .find(|line| line.starts_with("ngspice-"))
            .map(str::to_string)
            .ok_or_else(|| {
                anyhow!(
                    "no version line in ngspice's answer:\n{}",
                    output.join("\n")
                )
            })
    }

    /// ngspice's own analysis time: the circuits dropped through `remove_circuit` plus the
    /// current one. Each circuit keeps its own total, which `remcirc` throws away.
    pub fn analysis_seconds(&mut self) -> Result<f64> {
        let current = self.circuit_analysis_seconds()?.unwrap_or(0.0);
        Ok(self.removed_analysis_seconds + current)
    }

    /// Copies every line that ngspice prints to stderr as well.
    pub fn echo_to_stderr(&mut self, on: bool) {
        SHARED.echo.store(on, Ordering::Relaxed);
    }

    pub fn log_tail(&self, lines: usize) -> String {
        lock(&SHARED.journal).tail(lines)
    }

    pub fn clear_log(&mut self) {
        lock(&SHARED.journal).lines.clear();
    }

    /// Last status text from the SendStat callback, such as `--ready--`.
    pub fn status(&self) -> String {
        lock(&SHARED.status).clone()
    }

    /// Time points reported through SendData since the last analysis started.
    pub fn data_points(&self) -> u64 {
        SHARED.data_points.load(Ordering::Relaxed)
    }

    pub fn is_usable(&self) -> bool {
        !self.dead
    }

    fn circuit_analysis_seconds(&mut self) -> Result<Option<f64>> {
        let output = self.output_of("rusage time")?;
        if output.iter().any(|line| line.contains("no active circuit")) {
            return Ok(None);
        }

        let line = output
            .iter()
            .find(|line| line.contains("Total analysis time"))
            .ok_or_else(|| {
                anyhow!(
                    "no analysis time in ngspice's answer:\n{}",
                    output.join("\n")
                )
            })?;
        let value = line.rsplit('=').next().unwrap_or_default().trim();
        let seconds = value
            .parse::<f64>()
            .with_context(|| format!("cannot read the analysis time in `{line}`"))?;
        Ok(Some(seconds))
    }

    /// Circuits that ngspice holds, from the list that `setcirc` prints.
    pub fn circuit_count(&mut self) -> Result<usize> {
        let output = match self.output_of("setcirc") {
            Ok(output) => output,
            Err(error) if self.is_usable() && format!("{error}").contains("there aren't any circuits loaded") => return Ok(0),
            Err(error) => return Err(error),
        };
        let mut lines = output.iter().map(|line| body(line).trim()).filter(|line| !line.is_empty());
        if lines.next() != Some("List of circuits loaded:") {
            bail!("unexpected answer to setcirc:\n{}", output.join("\n"));
        }

        let mut count = 0;
        for line in lines {
            let number = line.strip_prefix("Current").unwrap_or(line).split_whitespace().next();
            if number.and_then(|n| n.parse::<usize>().ok()) != Some(count + 1) {
                bail!("cannot read `{line}` in the answer to setcirc");
            }
            count += 1;
        }
        Ok(count)
    }

    fn output_of(&mut self, command: &str) -> Result<Vec<String>> {
        let mark = lock(&SHARED.journal).received;
        self.command(command)?;
        let journal = lock(&SHARED.journal);
        Ok(journal.since(mark).map(str::to_string).collect())
    }

    fn check_alive(&self) -> Result<()> {
        if self.dead {
            bail!("ngspice exited earlier in this process and cannot be used again");
        }
        Ok(())
    }

    fn begin(&self) {
        lock(&SHARED.journal).begin();
    }

    fn finish(&mut self, what: &str, rc: c_int) -> Result<()> {
        let journal = lock(&SHARED.journal);
        let exited = SHARED.exited.load(Ordering::SeqCst);
        if !exited && journal.errors.is_empty() && rc == 0 {
            return Ok(());
        }

        let headline = if exited {
            self.dead = true;
            let cause = if SHARED.exit_on_quit.load(Ordering::SeqCst) {
                "quit"
            } else {
                "error"
            };
            let status = SHARED.exit_status.load(Ordering::SeqCst);
            format!("ngspice exited ({cause}, status {status}) during {what}")
        } else if !journal.errors.is_empty() {
            format!("ngspice reported an error during {what}")
        } else {
            format!("ngspice returned {rc} for {what}")
        };

        let mut message = headline;
        for line in &journal.errors {
            message.push('\n');
            message.push_str(line);
        }
        message.push_str(&format!("\n--- last {TAIL_LINES} lines from ngspice ---\n"));
        message.push_str(&journal.tail(TAIL_LINES));
        Err(anyhow!(message))
    }
}

fn with_empty_spiceinit<T>(init: impl FnOnce() -> T) -> Result<T> {
    let original = env::current_dir().context("reading the working directory")?;
    let scratch = ScratchFolder::temporary("ngspice")?;
    fs::write(scratch.join(".spiceinit"), "")
        .with_context(|| format!("writing {}/.spiceinit", scratch.display()))?;

    env::set_current_dir(&scratch).with_context(|| format!("entering {}", scratch.display()))?;
    let result = init();
    env::set_current_dir(&original)
        .with_context(|| format!("returning to {}", original.display()))?;
    Ok(result)
}

// Deck preparation
//
// ngspice 45 keeps some memory for every comment line and every included file it reads, and
// remcirc does not give it back: 200 loads of the sky130 models grew the process by about
// 60 kB a load. So included files are inlined here and whole-line comments and blank lines
// are dropped; an include that cannot be found is left for ngspice to report.
fn prepare_deck(deck: &str) -> Result<Vec<String>> {
    let mut source = deck.lines();
    let mut lines: Vec<String> = source.next().map(str::to_string).into_iter().collect();
    inline_includes(source, None, 0, &mut lines)?;
    Ok(lines)
}

fn inline_includes<'a>(
    source: impl Iterator<Item = &'a str>,
    folder: Option<&Path>,
    depth: usize,
    out: &mut Vec<String>,
) -> Result<()> {
    for line in source {
        let text = line.trim_start();
        if text.is_empty() || (text.starts_with('*') && !text.starts_with("*#")) {
            continue;
        }

        if let Some(target) = include_target(text) {
            match resolve_include(&target, folder) {
                Some(path) => {
                    if depth == INCLUDE_DEPTH {
                        bail!(
                            "includes nest deeper than {INCLUDE_DEPTH} at {}",
                            path.display()
                        );
                    }
                    let bytes =
                        fs::read(&path).with_context(|| format!("reading {}", path.display()))?;
                    let content = String::from_utf8_lossy(&bytes);
                    inline_includes(content.lines(), path.parent(), depth + 1, out)?;
                }
                None => match folder {
                    Some(folder)
                        if Path::new(&target).is_relative() && !target.starts_with(['$', '~']) =>
                    {
                        out.push(format!(".include \"{}\"", folder.join(&target).display()));
                    }
                    _ => out.push(line.to_string()),
                },
            }
            continue;
        }

        // An included file's .end would end the whole deck here; ngspice ignores it
        if folder.is_some() && first_word_is(text, ".end") {
            continue;
        }
        out.push(line.to_string());
    }
    Ok(())
}

fn first_word_is(text: &str, word: &str) -> bool {
    text.split_whitespace()
        .next()
        .is_some_and(|first| first.eq_ignore_ascii_case(word))
}

// Same order as ngspice: the working directory, then the including file's folder
fn resolve_include(target: &str, folder: Option<&Path>) -> Option<PathBuf> {
    if target.starts_with(['$', '~']) {
        return None;
    }

    let path = Path::new(target);
    if path.is_file() {
        return Some(path.to_path_buf());
    }
    if path.is_absolute() {
        return None;
    }
    folder
        .map(|folder| folder.join(path))
        .filter(|candidate| candidate.is_file())
}

fn body(line: &str) -> &str {
    line.strip_prefix("stdout ")
        .or_else(|| line.strip_prefix("stderr "))
        .unwrap_or(line)
}

fn is_error(line: &str) -> bool {
    // The title echo repeats the deck's first line, which may hold any words
    let text = body(line).trim_start();
    if text.starts_with("Circuit: ") {
        return false;
    }

    let lower = text.to_ascii_lowercase();
    if lower == PAUSE {
        return false;
    }
    ERROR_PREFIXES
        .iter()
        .any(|prefix| lower.starts_with(prefix))
        || ERROR_FRAGMENTS
            .iter()
            .any(|fragment| lower.contains(fragment))
}

fn current_plot() -> String {
    unsafe { text(ffi::ngSpice_CurPlot()) }
}

unsafe fn strings(mut list: *mut *mut c_char) -> Vec<String> {
    let mut out = Vec::new();
    if list.is_null() {
        return out;
    }
    unsafe {
        while !(*list).is_null() {
            out.push(text(*list));
            list = list.add(1);
        }
    }
    out
}

unsafe extern "C" {
    fn sysconf(name: c_int) -> c_long;
}

const SC_PAGESIZE: c_int = 30;

pub fn resident_bytes() -> Result<u64> {
    let statm = fs::read_to_string("/proc/self/statm").context("reading /proc/self/statm")?;
    let pages: u64 = statm
        .split_whitespace()
        .nth(1)
        .ok_or_else(|| anyhow!("/proc/self/statm has no resident field: {statm}"))?
        .parse()
        .context("reading the resident page count in /proc/self/statm")?;

    let page = unsafe { sysconf(SC_PAGESIZE) };
    if page <= 0 {
        bail!("sysconf(_SC_PAGESIZE) returned {page}");
    }
    Ok(pages * page as u64)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> ScratchFolder {
        let folder = ScratchFolder::temporary(&format!("deck-{name}")).unwrap();
        fs::create_dir(folder.join("models")).unwrap();
        folder
    }

    #[test]
    fn nested_includes_are_inlined() {
        let folder = scratch("nested");
        fs::write(
            folder.join("models/outer.spice"),
            "* outer\n.include \"inner.spice\"\n.param outer=1\n.end\n",
        )
        .unwrap();
        fs::write(
            folder.join("models/inner.spice"),
            "\n* inner\n.param inner=2\n",
        )
        .unwrap();
        let deck = format!(
            "title\n* comment\n\n*# echo kept\n.include \"{}\"\nr1 a 0 1k\n.end\n",
            folder.join("models/outer.spice").display()
        );

        let lines = prepare_deck(&deck).unwrap();
        assert_eq!(
            lines,
            [
                "title",
                "*# echo kept",
                ".param inner=2",
                ".param outer=1",
                "r1 a 0 1k",
                ".end"
            ]
        );
    }

    #[test]
    fn missing_includes_are_left_for_ngspice() {
        let folder = scratch("missing");
        fs::write(
            folder.join("models/outer.spice"),
            ".include \"../nokit/absent.spice\"\n",
        )
        .unwrap();
        let deck = format!(
            "title\n.include /nonexistent/nokit.spice\n.include \"{}\"\n.end\n",
            folder.join("models/outer.spice").display()
        );

        let lines = prepare_deck(&deck).unwrap();
        let nested = format!(
            ".include \"{}\"",
            folder.join("models/../nokit/absent.spice").display()
        );
        assert_eq!(
            lines,
            [
                "title",
                ".include /nonexistent/nokit.spice",
                nested.as_str(),
                ".end"
            ]
        );
    }

    #[test]
    fn error_lines() {
        assert!(is_error("stderr Error: unknown subckt: x1 a b nokit"));
        assert!(is_error(
            "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09"
        ));
        assert!(is_error(
            "stderr Warning: 'r1 in 1k' is not a valid resistor instance line, ignored!"
        ));
        assert!(is_error(
            "stderr nokit: no such command available in ngspice"
        ));
        assert!(!is_error("stdout Circuit: unknown subckt test"));
        assert!(!is_error("stderr Warning: singular matrix:  check node c"));
        assert!(!is_error("stderr Note: Starting dynamic gmin stepping"));
        assert!(!is_error("stderr Warning: there is no circuit loaded."));

        // stop and resume
        assert!(!is_error("stderr doAnalyses: pause requested"));
        assert!(!is_error("stderr tran simulation interrupted"));
        assert!(!is_error("stderr simulation interrupted"));
        assert!(!is_error("stderr 4 : condition met: stop  when v(y) > 1.44 when time > 7.45833e-10"));
        assert!(is_error("stderr doAnalyses: pause requested twice"));
        assert!(is_error("stderr doAnalyses: iteration limit reached"));
    }
}
