// ============================================================================
// options.rs : command-line options shared by every command
// ============================================================================

use std::path::PathBuf;

use layout::CellSource;

#[derive(Debug)]
pub struct Options {
    pub cells: Vec<String>,
    pub all: bool,
    pub build: PathBuf,
    pub corner: Option<String>,
    /// every --corner, in order
    pub corners: Vec<String>,
    pub limits: Vec<PathBuf>,
    /// pending list whose bench: rows are open
    pub pending: Option<PathBuf>,
    pub rules: PathBuf,
    pub kit: String,
    pub jobs: Option<usize>,
}

/// Either of these anywhere after the command asks for its help.
pub const HELP_FLAGS: [&str; 2] = ["-h", "--help"];

impl Options {
    pub fn defaults() -> Options {
        Options {
            cells: Vec::new(),
            all: false,
            build: PathBuf::from("build"),
            corner: None,
            corners: Vec::new(),
            limits: Vec::new(),
            pending: None,
            rules: PathBuf::from("tech/sg13g2_rules.toml"),
            kit: tech::KIT_NAME.to_string(),
            jobs: None,
        }
    }

    /// Reads the arguments after the command's name; a command takes only
    /// the options it lists.
    pub fn parse(args: &[String], allowed: &[&str], usage: &str) -> Result<Options, String> {
        let mut options = Options::defaults();

        let mut rest = args.iter();
        while let Some(arg) = rest.next() {
            let option = arg.as_str();
            if option.starts_with('-') && !allowed.contains(&option) {
                return Err(format!("unknown option {option}\n{usage}"));
            }
            let mut value = || rest.next().cloned().ok_or(format!("{option} needs a value\n{usage}"));
            match option {
                "--all" => options.all = true,
                "--build" => options.build = value()?.into(),
                "--corner" => {
                    let corner = value()?;
                    options.corners.push(corner.clone());
                    options.corner = Some(corner);
                }
                "--limits" => options.limits.push(value()?.into()),
                "--pending" => options.pending = Some(value()?.into()),
                "--rules" => options.rules = value()?.into(),
                "--kit" => options.kit = value()?,
                "--jobs" => {
                    let count = value()?;
                    match count.parse::<usize>() {
                        Ok(count) if count > 0 => options.jobs = Some(count),
                        _ => return Err(format!("--jobs needs a count of at least 1, not {count}")),
                    }
                }
                _ => options.cells.push(arg.clone()),
            }
        }
        Ok(options)
    }

    /// The named cells of the library or its drafts, or every library cell
    /// with --all.
    pub fn select(&self, usage: &str) -> Result<Vec<CellSource>, String> {
        let library = cells::all();
        let drafts = cells::drafts();
        match (self.all, self.cells.is_empty()) {
            (true, true) => Ok(library),
            (true, false) => Err(format!("cell names and --all together\n{usage}")),
            (false, true) => Err(format!("no cell named\n{usage}")),
            (false, false) => self
                .cells
                .iter()
                .map(|name| {
                    library
                        .iter()
                        .chain(&drafts)
                        .find(|c| &c.name == name)
                        .cloned()
                        .ok_or(format!("no cell {name} in the library"))
                })
                .collect(),
        }
    }
}

// ----------------------------------------------------------------------------
// Help
// ----------------------------------------------------------------------------

/// True when the arguments ask for help.
pub fn wants_help(args: &[String]) -> bool {
    args.iter().any(|arg| HELP_FLAGS.contains(&arg.as_str()))
}

/// A command's help page: its usage, what it does, and a line for each
/// option it takes. Cell names go with --all.
pub fn help(usage: &str, summary: &str, allowed: &[&str]) -> Result<String, String> {
    let defaults = Options::defaults();
    let mut lines: Vec<(String, String)> = Vec::new();
    if allowed.contains(&"--all") {
        lines.push(("CELL...".to_string(), "a cell of the library, by name".to_string()));
    }
    for option in allowed {
        let (form, text) = match *option {
            "--all"    => ("--all", "every cell of the library".to_string()),
            "--corner" => ("--corner NAME", "corner of the [[corner]] tables in signoff/central.limits.toml (bench: of its limits files, one or more)".to_string()),
            "--pending" => ("--pending FILE", "pending list whose bench:ROW rows hold failing rows open".to_string()),
            "--limits" => ("--limits FILE", "limits file of corners and [[spec]] rows, one per --limits (default signoff/central.limits.toml)".to_string()),
            "--jobs"   => ("--jobs N", "ngspice runs at once (default: one per core)".to_string()),
            "--build"  => ("--build DIR", format!("build folder (default {})", defaults.build.display())),
            "--rules"  => ("--rules FILE", format!("rule table (default {})", defaults.rules.display())),
            "--kit"    => ("--kit NAME", format!("kit folder under PDK_ROOT (default {})", defaults.kit)),
            other      => return Err(format!("no help for option {other}")),
        };
        lines.push((form.to_string(), text));
    }
    lines.push((HELP_FLAGS.join(", "), "print this help and exit".to_string()));

    let width = lines.iter().map(|(form, _)| form.len()).max().unwrap_or(0);
    let mut page = format!("{usage}\n\n{summary}\n\noptions:\n");
    for (form, text) in lines {
        page += &format!("  {form:<width$}  {text}\n");
    }
    Ok(page)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const USAGE: &str = "usage: test";

    fn strings(args: &[&str]) -> Vec<String> {
        args.iter().map(|a| a.to_string()).collect()
    }

    #[test]
    fn reads_the_allowed_options() {
        let args = strings(&["be_xor3_1", "--corner", "typ_1p20V_25C", "--build", "out"]);
        let options = Options::parse(&args, &["--corner", "--build"], USAGE).unwrap();
        assert_eq!(options.cells, ["be_xor3_1"]);
        assert_eq!(options.corner.as_deref(), Some("typ_1p20V_25C"));
        assert_eq!(options.build, PathBuf::from("out"));
        assert_eq!(options.select(USAGE).unwrap()[0].name, "be_xor3_1");
    }

    #[test]
    fn jobs_is_a_count_of_at_least_one() {
        let parse = |count: &str| Options::parse(&strings(&["--jobs", count]), &["--jobs"], USAGE);
        assert_eq!(parse("1").unwrap().jobs, Some(1));
        assert!(parse("0").unwrap_err().starts_with("--jobs needs a count"));
        assert!(parse("two").unwrap_err().starts_with("--jobs needs a count"));
    }

    #[test]
    fn refuses_other_options_and_missing_values() {
        let error = Options::parse(&strings(&["--corner", "typ"]), &["--build"], USAGE).unwrap_err();
        assert!(error.starts_with("unknown option --corner"), "{error}");
        let error = Options::parse(&strings(&["--build"]), &["--build"], USAGE).unwrap_err();
        assert!(error.starts_with("--build needs a value"), "{error}");
    }

    #[test]
    fn help_is_asked_by_either_flag_anywhere() {
        assert!(wants_help(&strings(&["--help"])));
        assert!(wants_help(&strings(&["be_xor3_1", "-h"])));
        assert!(!wants_help(&strings(&["be_xor3_1", "--all", "-help", "help"])));
        assert!(!wants_help(&[]));
    }

    #[test]
    fn help_has_a_line_for_each_allowed_option() {
        let page = help("usage: bedge test [--build DIR] [--kit NAME]", "Tests.", &["--build", "--kit"]).unwrap();
        assert!(page.starts_with("usage: bedge test [--build DIR] [--kit NAME]\n\nTests.\n\noptions:\n"), "{page}");
        assert!(page.contains("\n  --build DIR  build folder (default build)\n"), "{page}");
        assert!(page.contains("\n  --kit NAME   kit folder under PDK_ROOT (default ihp-sg13g2)\n"), "{page}");
        assert!(page.ends_with("\n  -h, --help   print this help and exit\n"), "{page}");
        assert!(!page.contains("CELL...") && !page.contains("--rules"), "{page}");

        let page = help("usage: bedge test (CELL... | --all)", "Tests.", &["--all"]).unwrap();
        assert!(page.contains("\n  CELL...     a cell of the library, by name\n  --all       every cell"), "{page}");
    }

    #[test]
    fn help_of_an_unknown_option_fails() {
        assert_eq!(help("usage: test", "Tests.", &["--build", "--colour"]).unwrap_err(), "no help for option --colour");
    }

    #[test]
    fn selection_needs_names_or_all_and_not_both() {
        let parse = |args: &[&str]| Options::parse(&strings(args), &["--all"], USAGE).unwrap();
        assert_eq!(parse(&["--all"]).select(USAGE).unwrap().len(), cells::all().len());
        assert!(parse(&[]).select(USAGE).unwrap_err().starts_with("no cell named"));
        assert!(parse(&["--all", "be_xor3_1"]).select(USAGE).unwrap_err().starts_with("cell names and --all"));
        assert_eq!(parse(&["be_nothing_1"]).select(USAGE).unwrap_err(), "no cell be_nothing_1 in the library");
    }

    #[test]
    fn drafts_are_drawn_by_name_and_never_with_all() {
        let parse = |args: &[&str]| Options::parse(&strings(args), &["--all"], USAGE).unwrap();
        let everything: Vec<String> = parse(&["--all"]).select(USAGE).unwrap().into_iter().map(|c| c.name).collect();
        for draft in cells::drafts() {
            assert!(!everything.contains(&draft.name), "{} is in --all", draft.name);
            assert_eq!(parse(&[&draft.name]).select(USAGE).unwrap()[0].name, draft.name);
        }
    }
}
