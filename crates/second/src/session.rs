// ============================================================================
// session.rs : ngspice in pipe mode, one run folder a job
// ============================================================================

use std::fs::{self, File};
use std::io::{self, BufRead, BufReader, PipeReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::wave::Wave;

/// Concurrent ngspice runs, one thread each.
pub const WORKERS: usize = 2;

/// A corner: its name, MOS model section, supply (V) and temperature (C).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub section: &'static str,
    pub vdd: f64,
    pub temperature: f64,
}

pub const TYPICAL: Corner = Corner { name: "typ_1p20V_25C", section: "mos_tt", vdd: 1.2,  temperature: 25.0 };
pub const SLOW:    Corner = Corner { name: "slow_1p08V_125C", section: "mos_ss", vdd: 1.08, temperature: 125.0 };

/// The corners that CI characterises.
pub const CORNERS: [Corner; 2] = [TYPICAL, SLOW];

/// Analysis temperature (C) and supply (V) of the typical corner, the one
/// corner of the constraint and be_detff_1 checks.
pub const TEMPERATURE: f64 = TYPICAL.temperature;
pub const VDD: f64 = TYPICAL.vdd;

impl Corner {
    pub fn named(name: &str) -> Result<Corner, String> {
        CORNERS.into_iter().find(|c| c.name == name).ok_or_else(|| {
            let names: Vec<&str> = CORNERS.iter().map(|c| c.name).collect();
            format!("no corner {name} (corners: {})", names.join(", "))
        })
    }

    /// abstol as signoff's decks scale it with the supply: 4e-10 at 1.2 V.
    pub fn abstol(&self) -> String {
        let value: f64 = format!("{:.2e}", self.vdd / 3e9).parse().expect("a formatted number parses");
        format!("{value:e}")
    }
}

const DECK: &str = "deck.sp";
const LOG: &str = "ngspice.log";
const DONE: &str = "@@batch";

/// Log words that void a run.
pub const FAILURES: [&str; 7] = ["error", "too small", "no such", "can't", "cannot", "not found", "abort"];

/// Simulator and kit files of every run.
#[derive(Debug, Clone)]
pub struct Setup {
    pub ngspice: PathBuf,
    pub models: PathBuf,
    pub spiceinit: PathBuf,
    pub pdk_root: PathBuf,
    pub corner: Corner,
}

impl Setup {
    /// The kit under PDK_ROOT, whose files must exist, at a corner.
    pub fn new(ngspice: &Path, pdk_root: Option<&Path>, corner: Corner) -> Result<Setup, String> {
        let pdk_root = pdk_root.ok_or("PDK_ROOT is not set")?.to_path_buf();
        let tech = pdk_root.join("ihp-sg13g2/libs.tech/ngspice");
        let models = tech.join("models/cornerMOSlv.lib");
        let spiceinit = tech.join(".spiceinit");
        for file in [&models, &spiceinit] {
            if !file.is_file() {
                return Err(format!("kit file {} not found", file.display()));
            }
        }
        Ok(Setup { ngspice: ngspice.to_path_buf(), models, spiceinit, pdk_root, corner })
    }

    /// Deck lines ahead of the circuit: models, temperature and options.
    pub fn preamble(&self, title: &str) -> String {
        format!(
            "{title}\n.lib {} {}\n.temp {}\n.option seed=1\n\
             .option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol={}\n",
            self.models.display(),
            self.corner.section,
            self.corner.temperature,
            self.corner.abstol()
        )
    }
}

/// One ngspice process on a deck with no control block.
pub struct Session {
    child: Option<Child>,
    input: ChildStdin,
    output: BufReader<PipeReader>,
    log: File,
    folder: PathBuf,
    batches: usize,
    temperature: f64,
}

impl Session {
    /// Writes the deck into a fresh folder with the netlist and .spiceinit,
    /// and starts ngspice on it.
    pub fn start(setup: &Setup, folder: &Path, netlist: &Path, deck: &str) -> Result<Session, String> {
        if folder.exists() {
            fs::remove_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        }
        fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        let name = netlist.file_name().ok_or_else(|| format!("{}: no file name", netlist.display()))?;
        fs::copy(netlist, folder.join(name)).map_err(|e| format!("netlist {}: {e}", netlist.display()))?;
        fs::copy(&setup.spiceinit, folder.join(".spiceinit")).map_err(|e| format!("{}: {e}", setup.spiceinit.display()))?;
        fs::write(folder.join(DECK), deck).map_err(|e| format!("{}: {e}", folder.display()))?;

        let log_path = folder.join(LOG);
        let log = File::create(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
        let (reader, writer) = io::pipe().map_err(|e| format!("a pipe for ngspice: {e}"))?;
        let errors = writer.try_clone().map_err(|e| format!("a pipe for ngspice: {e}"))?;
        let mut command = Command::new(&setup.ngspice);
        command
            .arg("-p")
            .arg(DECK)
            .current_dir(folder)
            .env("PDK_ROOT", &setup.pdk_root)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(writer)
            .stderr(errors);
        let mut child = command.spawn().map_err(|e| format!("cannot start {}: {e}", setup.ngspice.display()))?;
        // the writing ends must close here, so that a read sees ngspice end
        drop(command);
        let input = child.stdin.take().ok_or("ngspice has no input")?;
        let mut session = Session {
            child: Some(child),
            input,
            output: BufReader::new(reader),
            log,
            folder: folder.to_path_buf(),
            batches: 0,
            temperature: setup.corner.temperature,
        };
        session.run(&["set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"])?;
        Ok(session)
    }

    /// Runs commands and gives what they printed; ngspice ending, or a line
    /// that tells of a failure, fails.
    pub fn run(&mut self, commands: &[&str]) -> Result<Vec<String>, String> {
        self.batches += 1;
        let marker = format!("{DONE}{}", self.batches);
        let text = format!("{}\necho {marker}\n", commands.join("\n"));
        self.input.write_all(text.as_bytes()).and_then(|_| self.input.flush()).map_err(|e| format!("{}: writing to ngspice: {e}", self.folder.display()))?;

        let mut printed = Vec::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).map_err(|e| format!("reading ngspice: {e}"))?;
            if read == 0 {
                return Err(format!("{}: ngspice ended early: {}", self.folder.display(), last_lines(&printed)));
            }
            let _ = self.log.write_all(line.as_bytes());
            let line = line.trim_end().to_string();
            if line.trim() == marker {
                break;
            }
            if !is_prompt(&line) {
                printed.push(line);
            }
        }
        if let Some(line) = printed.iter().find(|line| {
            let lower = line.to_lowercase();
            FAILURES.iter().any(|word| lower.contains(word))
        }) {
            return Err(format!("{}: ngspice: {}", self.folder.display(), line.trim()));
        }
        Ok(printed)
    }

    /// One transient (times in s), written out as the vectors named. The
    /// log must show the analysis at the corner's temperature.
    pub fn transient(&mut self, name: &str, sources: &[String], step: f64, stop: f64, most: f64, vectors: &[&str]) -> Result<Wave, String> {
        let file = format!("{name}.txt");
        let path = self.folder.join(&file);
        let _ = fs::remove_file(&path);
        let mut commands: Vec<String> = sources.to_vec();
        commands.push(format!("tran {step:e} {stop:e} 0 {most:e}"));
        commands.push(format!("wrdata {file} {}", vectors.join(" ")));
        commands.push("destroy all".to_string());
        let borrowed: Vec<&str> = commands.iter().map(String::as_str).collect();
        let printed = self.run(&borrowed)?;

        let temperature = printed
            .iter()
            .find_map(|line| line.trim().strip_prefix("Doing analysis at TEMP = "))
            .and_then(|rest| rest.split_whitespace().next())
            .and_then(|word| word.parse::<f64>().ok());
        match temperature {
            Some(t) if (t - self.temperature).abs() < 1e-3 => {}
            Some(t) => return Err(format!("{}: {name} ran at {t} C, not {} C", self.folder.display(), self.temperature)),
            None => return Err(format!("{}: {name}: no analysis in the log", self.folder.display())),
        }
        Wave::read(&path, vectors, stop)
    }

    /// Supply current (A) at the operating point with the sources given.
    pub fn supply_current(&mut self, sources: &[String]) -> Result<f64, String> {
        let mut commands: Vec<&str> = sources.iter().map(String::as_str).collect();
        commands.extend(["op", "print i(vvdd)", "destroy all"]);
        let printed = self.run(&commands)?;
        let values: Vec<&str> = printed.iter().filter_map(|line| line.trim().strip_prefix("i(vvdd) = ")).collect();
        match values.as_slice() {
            [value] => value.trim().parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(|| format!("{}: supply current \"{value}\" is not a number", self.folder.display())),
            [] => Err(format!("{}: ngspice printed no supply current", self.folder.display())),
            _ => Err(format!("{}: ngspice printed the supply current {} times", self.folder.display(), values.len())),
        }
    }

    /// Ends ngspice, which must exit cleanly.
    pub fn finish(mut self) -> Result<(), String> {
        let _ = self.input.write_all(b"quit\n").and_then(|_| self.input.flush());
        let mut child = self.child.take().ok_or("no ngspice")?;
        let status = child.wait().map_err(|e| format!("waiting for ngspice: {e}"))?;
        if !status.success() {
            return Err(format!("{}: ngspice {status}", self.folder.display()));
        }
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Some(mut child) = self.child.take() {
            let _ = child.kill();
            let _ = child.wait();
        }
    }
}

/// `ngspice 12 -> tran ...`: the echo of a command.
fn is_prompt(line: &str) -> bool {
    let Some(rest) = line.strip_prefix("ngspice ") else { return false };
    let Some((number, _)) = rest.split_once(" -> ") else { return false };
    !number.is_empty() && number.chars().all(|c| c.is_ascii_digit())
}

fn last_lines(printed: &[String]) -> String {
    let start = printed.len().saturating_sub(3);
    let last = printed[start..].join(" / ");
    if last.is_empty() { "nothing printed".to_string() } else { last }
}

/// A pwl source of (time in s, level in V) points, as an alter command.
pub fn alter_pwl(source: &str, points: &[(f64, f64)]) -> String {
    let words: Vec<String> = points.iter().map(|(t, v)| format!("{t:e} {v}")).collect();
    format!("alter @{source}[pwl] = [ {} ]", words.join(" "))
}

/// Runs the jobs on at most WORKERS threads and gives their results in order.
pub fn pool<T: Send>(jobs: Vec<Box<dyn FnOnce() -> T + Send + '_>>) -> Vec<T> {
    let count = jobs.len();
    let queue: Mutex<Vec<Option<Box<dyn FnOnce() -> T + Send + '_>>>> = Mutex::new(jobs.into_iter().map(Some).collect());
    let results: Mutex<Vec<Option<T>>> = Mutex::new((0..count).map(|_| None).collect());
    let next = AtomicUsize::new(0);
    std::thread::scope(|scope| {
        for _ in 0..WORKERS.min(count) {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, Ordering::SeqCst);
                if at >= count {
                    break;
                }
                let job = queue.lock().expect("queue")[at].take().expect("each job is taken once");
                let result = job();
                results.lock().expect("results")[at] = Some(result);
            });
        }
    });
    results.into_inner().expect("results").into_iter().map(|r| r.expect("every job ran")).collect()
}
