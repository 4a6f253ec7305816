// ============================================================================
// session.rs : one ngspice process fed command by command
// ============================================================================

use std::fs::File;
use std::io::{self, BufRead, BufReader, PipeReader, Write};
use std::path::Path;
use std::process::{Child, ChildStdin, Command, Stdio};

use crate::deck::{DECK, LOG};
use crate::jobs::{wait, Context};
use crate::measure;

/// Line that ngspice echoes once a batch of commands has run.
const DONE: &str = "@@done";

/// An ngspice process in pipe mode on a deck without a control block, so
/// that a search can choose each transient from the last one's outcome
/// while the models stay loaded. Everything ngspice prints goes to the log.
pub struct Session {
    child: Option<Child>,
    input: ChildStdin,
    output: BufReader<PipeReader>,
    log: File,
    batches: usize,
}

impl Session {
    /// Starts ngspice on the deck already written in the folder and waits
    /// for the circuit to load.
    pub fn start(context: &Context, folder: &Path) -> Result<Session, String> {
        let log_path = folder.join(LOG);
        let log = File::create(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
        let (reader, writer) = io::pipe().map_err(|e| format!("a pipe for ngspice: {e}"))?;
        let errors = writer.try_clone().map_err(|e| format!("a pipe for ngspice: {e}"))?;

        let mut command = Command::new(context.ngspice);
        command
            .arg("-p")
            .arg(DECK)
            .current_dir(folder)
            .env("PDK_ROOT", context.pdk_root)
            .env("PDK", tech::KIT_NAME)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(writer)
            .stderr(errors);
        let mut child = command.spawn().map_err(|e| format!("cannot start {}: {e}", context.ngspice.display()))?;
        // the parent's ends of the pipe close with the command
        drop(command);
        let input = child.stdin.take().expect("stdin is piped");

        let mut session = Session { child: Some(child), input, output: BufReader::new(reader), log, batches: 0 };
        session.run(&["set num_threads=1".to_string(), "set noaskquit".to_string()])?;
        Ok(session)
    }

    /// Runs the commands and gives the lines they printed; a line that
    /// tells of an error, or ngspice ending, fails.
    pub fn run(&mut self, commands: &[String]) -> Result<Vec<String>, String> {
        self.batches += 1;
        let marker = format!("{DONE} {}", self.batches);
        let mut text = commands.join("\n");
        text += &format!("\necho {marker}\n");
        self.input.write_all(text.as_bytes()).and_then(|_| self.input.flush()).map_err(|e| format!("writing to ngspice: {e}"))?;

        let mut lines = Vec::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).map_err(|e| format!("reading ngspice: {e}"))?;
            if read == 0 {
                let last = lines.iter().rev().take(3).rev().cloned().collect::<Vec<String>>().join(" / ");
                return Err(format!("ngspice ended before the batch's end: {last}"));
            }
            self.log.write_all(line.as_bytes()).map_err(|e| format!("the ngspice log: {e}"))?;
            let line = line.trim_end().to_string();
            if line.trim() == marker {
                break;
            }
            lines.push(line);
        }
        // the prompt lines repeat the commands, which are checked by what they print
        let printed: Vec<&str> = lines.iter().map(String::as_str).filter(|line| !is_prompt(line)).collect();
        measure::check_log(&printed.join("\n"))?;
        if let Some(line) = printed.iter().find(|line| line.contains("no such command")) {
            return Err(format!("ngspice: {}", line.trim()));
        }
        Ok(lines)
    }

    /// Ends ngspice and gives its CPU time in seconds.
    pub fn finish(mut self) -> Result<f64, String> {
        self.input.write_all(b"quit\n").and_then(|_| self.input.flush()).map_err(|e| format!("writing to ngspice: {e}"))?;
        // wait4 reaps it and gives its CPU time
        let pid = self.child.take().expect("a session holds its child until it ends").id();
        let (failure, cpu_seconds) = wait(pid).map_err(|e| format!("waiting for ngspice: {e}"))?;
        match failure {
            Some(status) => Err(format!("ngspice {status}")),
            None => Ok(cpu_seconds),
        }
    }
}

/// `ngspice 12 -> tran ...`, the echo of a command in pipe mode.
fn is_prompt(line: &str) -> bool {
    let Some(rest) = line.strip_prefix("ngspice ") else { return false };
    let (number, _) = rest.split_once(" -> ").unwrap_or(("", ""));
    !number.is_empty() && number.chars().all(|c| c.is_ascii_digit())
}

impl Drop for Session {
    /// A session that failed ends its own ngspice.
    fn drop(&mut self) {
        if let Some(mut child) = self.child.take() {
            let _ = child.kill();
            let _ = child.wait();
        }
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::Corner;
    use crate::deck::Models;
    use std::fs;
    use std::os::unix::fs::PermissionsExt;
    use std::path::PathBuf;

    /// A stand-in for ngspice in pipe mode: echo prints its words, say
    /// prints a line as given, die ends at once, quit ends with a status.
    const STAND_IN: &str = r#"#!/bin/sh
while read -r command rest; do
    echo "ngspice 1 -> $command $rest"
    case "$command" in
        echo) echo "$rest" ;;
        say) echo "$rest" ;;
        die) exit 3 ;;
        quit) exit "${QUIT_STATUS:-0}" ;;
    esac
done
"#;

    struct Folder(PathBuf);

    impl Drop for Folder {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    fn folder(name: &str, quit_status: u8) -> (Folder, PathBuf) {
        let path = std::env::temp_dir().join(format!("bedge-session-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(&path).unwrap();
        let program = path.join("ngspice");
        fs::write(&program, STAND_IN.replace("${QUIT_STATUS:-0}", &quit_status.to_string())).unwrap();
        fs::set_permissions(&program, fs::Permissions::from_mode(0o755)).unwrap();
        (Folder(path.clone()), program)
    }

    /// One test at a time writes and starts its stand-in, since a program
    /// written while another thread forks can be busy at its start.
    static SERIAL: std::sync::Mutex<()> = std::sync::Mutex::new(());

    fn with_session<T>(name: &str, quit_status: u8, body: impl FnOnce(&Context, &Path) -> T) -> T {
        let _serial = SERIAL.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let (folder, program) = folder(name, quit_status);
        let corner = Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 };
        let models = Models { lines: Vec::new(), spiceinit: PathBuf::from(".spiceinit") };
        let context = Context { corner: &corner, models: &models, pdk_root: Path::new("/"), ngspice: &program };
        body(&context, &folder.0)
    }

    #[test]
    fn a_batch_gives_its_lines_and_the_log_keeps_all() {
        with_session("lines", 0, |context, folder| {
            let mut session = Session::start(context, folder).unwrap();
            let lines = session.run(&["say value 1.5e-10".to_string(), "say second".to_string()]).unwrap();
            let said: Vec<&String> = lines.iter().filter(|l| !l.starts_with("ngspice")).collect();
            assert_eq!(said, ["value 1.5e-10", "second"]);
            let next = session.run(&["say third".to_string()]).unwrap();
            assert!(next.contains(&"third".to_string()) && !next.contains(&"second".to_string()), "{next:?}");
            assert!(session.finish().unwrap() >= 0.0);
            let log = fs::read_to_string(folder.join(LOG)).unwrap();
            assert!(log.contains("value 1.5e-10\n") && log.contains("@@done 3\n"), "{log}");
        });
    }

    #[test]
    fn an_error_line_or_an_unknown_command_fails() {
        with_session("error", 0, |context, folder| {
            let mut session = Session::start(context, folder).unwrap();
            let error = session.run(&["say Error: measure m0 out of interval".to_string()]).unwrap_err();
            assert!(error.contains("Error: measure m0 out of interval"), "{error}");
            let error = session.run(&["say bogus: no such command available in ngspice".to_string()]).unwrap_err();
            assert_eq!(error, "ngspice: bogus: no such command available in ngspice");
        });
    }

    #[test]
    fn ngspice_ending_early_or_badly_fails() {
        with_session("early", 0, |context, folder| {
            let mut session = Session::start(context, folder).unwrap();
            let error = session.run(&["say last words".to_string(), "die".to_string()]).unwrap_err();
            assert!(error.starts_with("ngspice ended before the batch's end"), "{error}");
            assert!(error.contains("last words"), "{error}");
        });
        with_session("status", 4, |context, folder| {
            let session = Session::start(context, folder).unwrap();
            assert_eq!(session.finish().unwrap_err(), "ngspice exited with status 4");
        });
    }

    #[test]
    fn a_missing_program_fails() {
        with_session("missing", 0, |context, folder| {
            let absent = folder.join("absent");
            let context = Context { ngspice: &absent, ..*context };
            let error = Session::start(&context, folder).err().unwrap();
            assert!(error.starts_with("cannot start"), "{error}");
        });
    }
}
