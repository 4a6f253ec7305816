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
    pub rules: PathBuf,
    pub kit: String,
    pub jobs: Option<usize>,
}

impl Options {
    /// Reads the arguments after the command's name; a command takes only
    /// the options it lists.
    pub fn parse(args: &[String], allowed: &[&str], usage: &str) -> Result<Options, String> {
        let mut options = Options {
            cells: Vec::new(),
            all: false,
            build: PathBuf::from("build"),
            corner: None,
            rules: PathBuf::from("tech/sg13g2_rules.toml"),
            kit: tech::KIT_NAME.to_string(),
            jobs: None,
        };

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
                "--corner" => options.corner = Some(value()?),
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

    /// The named cells of the library, or all of them with --all.
    pub fn select(&self, usage: &str) -> Result<Vec<CellSource>, String> {
        let library = cells::all();
        match (self.all, self.cells.is_empty()) {
            (true, true) => Ok(library),
            (true, false) => Err(format!("cell names and --all together\n{usage}")),
            (false, true) => Err(format!("no cell named\n{usage}")),
            (false, false) => self
                .cells
                .iter()
                .map(|name| library.iter().find(|c| &c.name == name).cloned().ok_or(format!("no cell {name} in the library")))
                .collect(),
        }
    }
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
    fn selection_needs_names_or_all_and_not_both() {
        let parse = |args: &[&str]| Options::parse(&strings(args), &["--all"], USAGE).unwrap();
        assert_eq!(parse(&["--all"]).select(USAGE).unwrap().len(), cells::all().len());
        assert!(parse(&[]).select(USAGE).unwrap_err().starts_with("no cell named"));
        assert!(parse(&["--all", "be_xor3_1"]).select(USAGE).unwrap_err().starts_with("cell names and --all"));
        assert_eq!(parse(&["be_nothing_1"]).select(USAGE).unwrap_err(), "no cell be_nothing_1 in the library");
    }
}
