// ============================================================================
// cli.rs : the command line's exits, messages and files
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{self, Command, Output};
use std::sync::atomic::{AtomicUsize, Ordering};

use tech::{Kit, CELL_GDS, CELL_LEF, KIT_NAME, LAYER_MAP, LAYER_PROPERTIES, RULE_DECK, RULE_VALUES, TECH_LEF};

/// Every kit file Kit::load reads.
const KIT_FILES: [&str; 7] = [RULE_VALUES, RULE_DECK, LAYER_PROPERTIES, LAYER_MAP, CELL_LEF, TECH_LEF, CELL_GDS];

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds the kit"))
}

/// A fresh path under the temporary folder, removed on drop.
struct Temp {
    path: PathBuf,
}

impl Temp {
    fn new(name: &str) -> Temp {
        static COUNT: AtomicUsize = AtomicUsize::new(0);
        let number = COUNT.fetch_add(1, Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("bedge-cli-{}-{number}-{name}", process::id()));
        if path.exists() {
            fs::remove_dir_all(&path).unwrap();
        }
        Temp { path }
    }

    /// A copy of the kit's files in a folder laid out as PDK_ROOT.
    fn kit(name: &str) -> Temp {
        let temp = Temp::new(name);
        let source = pdk_root().join(KIT_NAME);
        for relative in KIT_FILES {
            let target = temp.path.join(KIT_NAME).join(relative);
            fs::create_dir_all(target.parent().unwrap()).unwrap();
            fs::copy(source.join(relative), &target).unwrap();
        }
        temp
    }

    fn kit_file(&self, relative: &str) -> PathBuf {
        self.path.join(KIT_NAME).join(relative)
    }

    /// Every file below the path, at any depth; none when it does not exist.
    fn files(&self) -> Vec<PathBuf> {
        let mut found = Vec::new();
        let mut folders = vec![self.path.clone()];
        while let Some(folder) = folders.pop() {
            let Ok(entries) = fs::read_dir(&folder) else { continue };
            for entry in entries {
                let path = entry.unwrap().path();
                if path.is_dir() {
                    folders.push(path);
                } else {
                    found.push(path);
                }
            }
        }
        found.sort();
        found
    }
}

impl Drop for Temp {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.path);
    }
}

fn bedge(args: &[&str], pdk_root: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_bedge"));
    command.args(args).current_dir(repository());
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    command.output().expect("bedge did not start")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

/// A run that must fail with a message that starts as given.
fn fails(args: &[&str], start: &str) {
    let output = bedge(args, Some(&pdk_root()));
    let message = stderr(&output);
    assert!(!output.status.success(), "bedge {args:?} succeeded");
    assert!(message.starts_with(start), "bedge {args:?}: {message}");
    assert!(stdout(&output).is_empty(), "bedge {args:?} printed {}", stdout(&output));
}

/// A draw that must fail with a message holding each word and write nothing.
fn draw_fails(args: &[&str], pdk_root: Option<&Path>, words: &[&str]) {
    let build = Temp::new("build");
    let build_arg = build.path.to_str().unwrap();
    let mut full = vec!["draw", "--all", "--build", build_arg];
    full.extend_from_slice(args);

    let output = bedge(&full, pdk_root);
    let message = stderr(&output);
    assert!(!output.status.success(), "bedge {full:?} succeeded");
    for word in words {
        assert!(message.contains(word), "stderr does not name {word}: {message}");
    }
    let files = build.files();
    assert!(files.is_empty(), "bedge {full:?} wrote {files:?}");
}

// ----------------------------------------------------------------------------
// Refused runs
// ----------------------------------------------------------------------------

#[test]
fn pdk_root_unset_fails() {
    draw_fails(&[], None, &["PDK_ROOT"]);
}

#[test]
fn unknown_kit_fails() {
    draw_fails(&["--kit", "nokit"], Some(&pdk_root()), &["nokit"]);
}

#[test]
fn missing_kit_file_fails_naming_it() {
    for relative in KIT_FILES {
        let kit = Temp::kit("missing");
        fs::remove_file(kit.kit_file(relative)).unwrap();
        draw_fails(&[], Some(&kit.path), &[relative]);
    }
}

#[test]
fn truncated_layer_properties_fail_naming_them() {
    let kit = Temp::kit("truncated");
    let file = kit.kit_file(LAYER_PROPERTIES);
    let bytes = fs::read(&file).unwrap();
    fs::write(&file, &bytes[..bytes.len() / 2]).unwrap();
    draw_fails(&[], Some(&kit.path), &[LAYER_PROPERTIES]);
}

#[test]
fn garbled_rules_fail_naming_them() {
    let folder = Temp::new("rules");
    fs::create_dir_all(&folder.path).unwrap();
    let rules = folder.path.join("broken_rules.toml");
    fs::write(&rules, "[M1_b\nvalue = 0.18\n").unwrap();
    draw_fails(&["--rules", rules.to_str().unwrap()], Some(&pdk_root()), &["broken_rules.toml"]);
}

#[test]
fn unknown_command_fails() {
    fails(&["frobnicate"], "bedge: unknown command frobnicate\nusage: bedge COMMAND");
    fails(&["--helps"], "bedge: unknown command --helps\n");
    fails(&["help"], "bedge: unknown command help\n");
    fails(&[], "bedge: usage: bedge COMMAND");
}

#[test]
fn unknown_option_fails() {
    fails(&["draw", "--all", "--frob"], "bedge: unknown option --frob\nusage: bedge draw ");
    fails(&["draw", "-help"], "bedge: unknown option -help\n");
    fails(&["merge", "--corner", "typ_1p20V_25C"], "bedge: unknown option --corner\nusage: bedge merge ");
    fails(&["kit", "--all"], "bedge: unknown option --all\nusage: bedge kit ");
}

// ----------------------------------------------------------------------------
// Help
// ----------------------------------------------------------------------------

/// Each command and the option forms that its help must list, in order.
const HELP: [(&str, &[&str]); 8] = [
    ("draw",    &["CELL...", "--all", "--build DIR", "--rules FILE", "--kit NAME"]),
    ("char",    &["CELL...", "--all", "--corner NAME", "--jobs N", "--build DIR", "--rules FILE", "--kit NAME"]),
    ("bench",   &["--corner NAME", "--limits FILE", "--pending FILE", "--jobs N", "--build DIR"]),
    ("liberty", &["CELL...", "--all", "--corner NAME", "--build DIR", "--rules FILE", "--kit NAME"]),
    ("verilog", &["CELL...", "--all", "--build DIR"]),
    ("sheet",   &["CELL...", "--all", "--build DIR"]),
    ("merge",   &["--build DIR"]),
    ("kit",     &["--rules FILE", "--kit NAME"]),
];

/// The option forms of a help page, from the lines below "options:".
fn option_forms(page: &str) -> Vec<String> {
    page.lines()
        .skip_while(|line| *line != "options:")
        .skip(1)
        .map(|line| line.trim().split("  ").next().unwrap_or("").to_string())
        .collect()
}

#[test]
fn help_of_every_command_exits_0_and_lists_its_options() {
    for (command, forms) in HELP {
        for flag in ["--help", "-h"] {
            let output = bedge(&[command, flag], None);
            let page = stdout(&output);
            assert!(output.status.success(), "bedge {command} {flag} failed: {}", stderr(&output));
            assert!(stderr(&output).is_empty(), "bedge {command} {flag}: {}", stderr(&output));
            assert!(page.starts_with(&format!("usage: bedge {command} ")), "{page}");

            let mut expected: Vec<String> = forms.iter().map(|form| form.to_string()).collect();
            expected.push("-h, --help".to_string());
            assert_eq!(option_forms(&page), expected, "bedge {command} {flag}:\n{page}");
        }
    }
}

#[test]
fn help_wins_over_a_run_and_writes_nothing() {
    let build = Temp::new("help");
    let output = bedge(&["draw", "--all", "--build", build.path.to_str().unwrap(), "-h"], Some(&pdk_root()));
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(stdout(&output).starts_with("usage: bedge draw "), "{}", stdout(&output));
    assert!(build.files().is_empty(), "{:?}", build.files());
}

#[test]
fn help_of_the_tool_names_every_command() {
    for flag in ["--help", "-h"] {
        let output = bedge(&[flag], None);
        let page = stdout(&output);
        assert!(output.status.success(), "bedge {flag} failed: {}", stderr(&output));
        assert!(page.starts_with("usage: bedge COMMAND"), "{page}");
        let listed: Vec<&str> = page
            .lines()
            .skip_while(|line| *line != "commands:")
            .skip(1)
            .take_while(|line| !line.is_empty())
            .filter_map(|line| line.split_whitespace().next())
            .collect();
        let commands: Vec<&str> = HELP.iter().map(|(command, _)| *command).collect();
        assert_eq!(listed, commands, "{page}");
    }
}

// ----------------------------------------------------------------------------
// Runs that succeed
// ----------------------------------------------------------------------------

#[test]
fn draw_all_writes_three_files_per_cell() {
    let build = Temp::new("build");
    let output = bedge(&["draw", "--all", "--build", build.path.to_str().unwrap()], Some(&pdk_root()));
    assert!(output.status.success(), "bedge draw --all failed: {}", stderr(&output));

    let library = cells::all();
    assert!(!library.is_empty(), "the library holds no cells");
    let mut expected: Vec<PathBuf> = library.iter().flat_map(|cell| bedge::draw::paths(&build.path, &cell.name)).collect();
    expected.sort();
    assert_eq!(build.files(), expected);
}

#[test]
fn draw_of_a_draft_writes_its_cdl_only() {
    let build = Temp::new("build");
    for draft in cells::drafts() {
        let output = bedge(&["draw", &draft.name, "--build", build.path.to_str().unwrap()], Some(&pdk_root()));
        assert!(output.status.success(), "bedge draw {} failed: {}", draft.name, stderr(&output));
        let cdl = build.path.join("cdl").join(format!("{}.cdl", draft.name));
        let text = fs::read_to_string(&cdl).unwrap();
        assert!(text.contains(&format!(".SUBCKT {} ", draft.name)), "{text}");
        assert_eq!(text.lines().filter(|line| line.starts_with('M')).count(), draft.transistors.len(), "{text}");
    }
    let files = build.files();
    assert_eq!(files.len(), cells::drafts().len(), "{files:?}");
}

#[test]
fn kit_prints_the_site() {
    let kit = Kit::from_env(KIT_NAME).unwrap_or_else(|e| panic!("{e}"));
    let output = bedge(&["kit"], Some(&pdk_root()));
    assert!(output.status.success(), "bedge kit failed: {}", stderr(&output));

    let text = String::from_utf8_lossy(&output.stdout);
    let site = &kit.site;
    let line = text.lines().find(|line| line.starts_with("site")).unwrap_or_else(|| panic!("no site line in:\n{text}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    for value in [site.name.clone(), site.width.to_string(), site.height.to_string()] {
        assert!(words.contains(&value.as_str()), "site line {line:?} lacks {value}");
    }
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

#[test]
fn bench_needs_a_deck_a_netlist_and_a_corner() {
    fails(&["bench", "benches/probe.sp"], "bedge: bench needs a deck and a netlist\nusage: bedge bench ");
    fails(&["bench", "benches/probe.sp", "probe.cdl"], "bedge: bench needs --corner NAME\nusage: bedge bench ");
}

/// bench on the stand-in ngspice, with the central corners and a rows file of its own.
fn bench_run(build: &Temp, slow_delay: &str) -> Output {
    bench_listed(build, slow_delay, None)
}

/// A bench run, with a pending list of the given text where there is one.
fn bench_listed(build: &Temp, slow_delay: &str, pending: Option<&str>) -> Output {
    fs::create_dir_all(&build.path).unwrap();
    let deck = build.path.join("probe.sp");
    fs::write(&deck, format!("probe bench\n*> 1.2 delay = 99\n*> 1.08 delay = {slow_delay}\n.end\n")).unwrap();
    let rows = build.path.join("probe.limits.toml");
    fs::write(&rows, "[[spec]]\nname = \"probe_delay\"\nfigure = \"probe.delay\"\nmax = 100\nunit = \"ps\"\n").unwrap();

    let path = |p: &Path| p.to_str().unwrap().to_string();
    let args = [
        "bench".to_string(),
        path(&deck),
        "tests/cases/bench_inverter.cdl".to_string(),
        "--corner".to_string(),
        "typ_1p20V_25C".to_string(),
        "--corner".to_string(),
        "slow_1p08V_125C".to_string(),
        "--limits".to_string(),
        "signoff/central.limits.toml".to_string(),
        "--limits".to_string(),
        path(&rows),
        "--build".to_string(),
        path(&build.path),
        "--jobs".to_string(),
        "2".to_string(),
    ];
    let mut args = args.to_vec();
    if let Some(text) = pending {
        let list = build.path.join("pending");
        if text != "absent" {
            fs::write(&list, text).unwrap();
        }
        args.extend(["--pending".to_string(), path(&list)]);
    }
    Command::new(env!("CARGO_BIN_EXE_bedge"))
        .args(args)
        .current_dir(repository())
        .env("PDK_ROOT", pdk_root())
        .env("NGSPICE", repository().join("tests/cases/bench_ngspice.sh"))
        .output()
        .expect("bedge did not start")
}

#[test]
fn bench_prints_its_table_and_fails_on_a_row_past_its_limit() {
    let build = Temp::new("bench-pass");
    let output = bench_run(&build, "100");
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(stdout(&output).ends_with("1 passed, 0 open, 0 failed\n"), "{}", stdout(&output));
    assert!(build.path.join("bench/probe/slow_1p08V_125C/ngspice.log").is_file());

    let build = Temp::new("bench-fail");
    let output = bench_run(&build, "100.01");
    assert!(!output.status.success());
    assert!(stdout(&output).ends_with("0 passed, 0 open, 1 failed\n"), "{}", stdout(&output));
    assert_eq!(stderr(&output), "bedge: 1 of 1 rows failed\n");
}

#[test]
fn bench_holds_a_row_of_the_pending_list_open_and_refuses_a_bad_list() {
    let build = Temp::new("bench-open");
    let output = bench_listed(&build, "100.01", Some("# list\nbench:probe_delay   slow corner past its limit\ncentral:drc  other rows\n"));
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(stdout(&output).ends_with("0 passed, 1 open, 0 failed\n"), "{}", stdout(&output));

    let build = Temp::new("bench-stale");
    let output = bench_listed(&build, "100", Some("bench:probe_delay   slow corner past its limit\n"));
    assert!(!output.status.success());
    assert!(stdout(&output).contains("FAIL (met, but listed as not met)"), "{}", stdout(&output));

    let build = Temp::new("bench-no-reason");
    let output = bench_listed(&build, "100.01", Some("bench:probe_delay\n"));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("row bench:probe_delay has no reason"), "{}", stderr(&output));

    let build = Temp::new("bench-no-list");
    let output = bench_listed(&build, "100.01", Some("absent"));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("pending"), "{}", stderr(&output));
}
