// ============================================================================
// plan.rs : planned items against what is built
// ============================================================================
//
// Every item of doc/plan.toml must be built or listed in signoff/pending
// under unbuilt:KIND:NAME, and never both. An item is built when its
// evidence exists under the project's root:
//
//   cell     cells/src/NAME.rs, and NAME in a [library] cells list or a
//            [[cell]] of a signoff/*.toml
//   corner   a [[corner]] of that name in a signoff/*.toml
//   view     crates/views/src/NAME.rs
//   tool     crates/bedge/src/NAME.rs
//   block    flow/NAME/config.mk
//   study    doc/study/NAME.md
//   spec     a [[spec]] of that name in a signoff/*.toml
//   fault    a [[fault]] named NAME or with patch tests/faults/NAME.patch
//   check    a Makefile rule for the target NAME
//   release  never built in this release
//   row      never built in this release
//
// The merged views are made by the Makefile, so view merge is built by a
// Makefile rule for the target merge, not by a source file.

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::io::ErrorKind;
use std::path::Path;

use toml::Value;

pub const KINDS: [&str; 11] = [
    "cell", "release", "row", "corner", "view", "tool", "block", "study", "spec", "fault", "check",
];

pub const PLAN_FILE: &str = "doc/plan.toml";
pub const PENDING_FILE: &str = "signoff/pending";
const UNBUILT: &str = "unbuilt";

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Item {
    pub kind: String,
    pub name: String,
    pub section: String,
}

impl Item {
    fn key(&self) -> String {
        format!("{}:{}:{}", UNBUILT, self.kind, self.name)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

// ----------------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------------

pub fn parse_plan(text: &str) -> Result<Vec<Item>, Vec<String>> {
    let table: toml::Table = text
        .parse()
        .map_err(|error| vec![format!("{PLAN_FILE}: cannot be parsed: {error}")])?;
    let mut errors = Vec::new();
    for key in table.keys().filter(|key| key.as_str() != "item") {
        errors.push(format!("{PLAN_FILE}: unknown key '{key}'"));
    }
    let entries = match table.get("item") {
        Some(Value::Array(entries)) => entries.as_slice(),
        Some(_) => {
            return Err(vec![format!(
                "{PLAN_FILE}: 'item' is not a list of [[item]]"
            )])
        }
        None => return Err(vec![format!("{PLAN_FILE}: holds no [[item]]")]),
    };

    let mut items: Vec<Item> = Vec::new();
    let mut seen = BTreeSet::new();
    for (index, entry) in entries.iter().enumerate() {
        let number = index + 1;
        let Some(entry) = entry.as_table() else {
            errors.push(format!("{PLAN_FILE}: item {number} is not a table"));
            continue;
        };
        let mut field = |name: &str| match entry.get(name) {
            Some(Value::String(text)) if !text.trim().is_empty() => Some(text.clone()),
            Some(Value::String(_)) | None => {
                errors.push(format!("{PLAN_FILE}: item {number} has no {name}"));
                None
            }
            Some(_) => {
                errors.push(format!(
                    "{PLAN_FILE}: item {number} has a {name} that is not text"
                ));
                None
            }
        };
        let (kind, name, section) = (field("kind"), field("name"), field("section"));
        for key in entry.keys() {
            if !["kind", "name", "section"].contains(&key.as_str()) {
                errors.push(format!(
                    "{PLAN_FILE}: item {number} has unknown key '{key}'"
                ));
            }
        }
        let (Some(kind), Some(name), Some(section)) = (kind, name, section) else {
            continue;
        };
        if !KINDS.contains(&kind.as_str()) {
            errors.push(format!(
                "{PLAN_FILE}: item {number} ({name}) has unknown kind '{kind}'"
            ));
            continue;
        }
        if name.chars().any(char::is_whitespace) {
            errors.push(format!(
                "{PLAN_FILE}: item {number} has a name with spaces '{name}'"
            ));
            continue;
        }
        if !seen.insert((kind.clone(), name.clone())) {
            errors.push(format!("{PLAN_FILE}: item {kind} {name} is planned twice"));
            continue;
        }
        items.push(Item {
            kind,
            name,
            section,
        });
    }
    if errors.is_empty() {
        Ok(items)
    } else {
        Err(errors)
    }
}

// ----------------------------------------------------------------------------
// Pending list
// ----------------------------------------------------------------------------

pub fn parse_pending(text: &str) -> Result<Vec<Row>, Vec<String>> {
    let mut rows: Vec<Row> = Vec::new();
    let mut errors = Vec::new();
    let mut first_line: BTreeMap<String, usize> = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (line, ""),
        };
        if reason.is_empty() {
            errors.push(format!(
                "{PENDING_FILE} line {number}: row {key} has no reason"
            ));
            continue;
        }
        if let Some(first) = first_line.insert(key.to_string(), number) {
            errors.push(format!(
                "{PENDING_FILE} line {number}: row {key} repeats line {first}"
            ));
            continue;
        }
        rows.push(Row {
            line: number,
            key: key.to_string(),
            reason: reason.to_string(),
        });
    }
    if errors.is_empty() {
        Ok(rows)
    } else {
        Err(errors)
    }
}

// ----------------------------------------------------------------------------
// Evidence under the root
// ----------------------------------------------------------------------------

#[derive(Debug, Default)]
struct Evidence {
    cells: BTreeSet<String>,
    corners: BTreeSet<String>,
    specs: BTreeSet<String>,
    faults: BTreeSet<String>,
    patches: BTreeSet<String>,
    targets: BTreeSet<String>,
}

fn read_optional(path: &Path, shown: &str) -> Result<Option<String>, String> {
    match fs::read_to_string(path) {
        Ok(text) => Ok(Some(text)),
        Err(error) if error.kind() == ErrorKind::NotFound => Ok(None),
        Err(error) => Err(format!("{shown}: cannot be read: {error}")),
    }
}

fn names_of(
    table: &toml::Table,
    key: &str,
    field: &str,
    shown: &str,
    errors: &mut Vec<String>,
) -> Vec<String> {
    let mut names = Vec::new();
    match table.get(key) {
        None => {}
        Some(Value::Array(entries)) => {
            for entry in entries {
                match entry.as_table().map(|entry| entry.get(field)) {
                    Some(Some(Value::String(name))) => names.push(name.clone()),
                    Some(None) if key == "fault" => {}
                    _ => errors.push(format!("{shown}: a [[{key}]] has no text {field}")),
                }
            }
        }
        Some(_) => errors.push(format!("{shown}: '{key}' is not a list of [[{key}]]")),
    }
    names
}

fn read_signoff(root: &Path, evidence: &mut Evidence, errors: &mut Vec<String>) {
    let folder = root.join("signoff");
    let listing = match fs::read_dir(&folder) {
        Ok(listing) => listing,
        Err(error) if error.kind() == ErrorKind::NotFound => return,
        Err(error) => {
            errors.push(format!("signoff: cannot be listed: {error}"));
            return;
        }
    };
    let mut files: Vec<String> = Vec::new();
    for entry in listing {
        match entry {
            Ok(entry) => {
                let name = entry.file_name().to_string_lossy().into_owned();
                if name.ends_with(".toml") {
                    files.push(name);
                }
            }
            Err(error) => errors.push(format!("signoff: cannot be listed: {error}")),
        }
    }
    files.sort();
    for file in files {
        let shown = format!("signoff/{file}");
        let text = match fs::read_to_string(folder.join(&file)) {
            Ok(text) => text,
            Err(error) => {
                errors.push(format!("{shown}: cannot be read: {error}"));
                continue;
            }
        };
        let table: toml::Table = match text.parse() {
            Ok(table) => table,
            Err(error) => {
                errors.push(format!("{shown}: cannot be parsed: {error}"));
                continue;
            }
        };
        match table.get("library").map(|library| library.get("cells")) {
            None | Some(None) => {}
            Some(Some(Value::Array(cells))) => {
                for cell in cells {
                    match cell {
                        Value::String(cell) => {
                            evidence.cells.insert(cell.clone());
                        }
                        _ => {
                            errors.push(format!("{shown}: [library] cells holds a non-text entry"))
                        }
                    }
                }
            }
            Some(Some(_)) => errors.push(format!("{shown}: [library] cells is not a list")),
        }
        evidence
            .cells
            .extend(names_of(&table, "cell", "name", &shown, errors));
        evidence
            .corners
            .extend(names_of(&table, "corner", "name", &shown, errors));
        evidence
            .specs
            .extend(names_of(&table, "spec", "name", &shown, errors));
        let faults = names_of(&table, "fault", "name", &shown, errors);
        let patches = names_of(&table, "fault", "patch", &shown, errors);
        let entries = table
            .get("fault")
            .and_then(Value::as_array)
            .map_or(0, Vec::len);
        let named = table
            .get("fault")
            .and_then(Value::as_array)
            .map_or(0, |entries| {
                entries
                    .iter()
                    .filter(|entry| entry.get("name").is_some() || entry.get("patch").is_some())
                    .count()
            });
        if named < entries {
            errors.push(format!("{shown}: a [[fault]] has neither name nor patch"));
        }
        evidence.faults.extend(faults);
        evidence.patches.extend(patches);
    }
}

pub fn makefile_targets(text: &str) -> BTreeSet<String> {
    let mut targets = BTreeSet::new();
    for line in text.lines() {
        if line.starts_with(['\t', ' ', '#', '.']) {
            continue;
        }
        let Some((before, after)) = line.split_once(':') else {
            continue;
        };
        // assignments such as A := b or A = b:c
        if after.starts_with('=') || after.starts_with(":=") || before.contains('=') {
            continue;
        }
        targets.extend(before.split_whitespace().map(str::to_string));
    }
    targets
}

fn gather(root: &Path) -> Result<Evidence, Vec<String>> {
    let mut evidence = Evidence::default();
    let mut errors = Vec::new();
    read_signoff(root, &mut evidence, &mut errors);
    match read_optional(&root.join("Makefile"), "Makefile") {
        Ok(Some(text)) => evidence.targets = makefile_targets(&text),
        Ok(None) => {}
        Err(error) => errors.push(error),
    }
    if errors.is_empty() {
        Ok(evidence)
    } else {
        Err(errors)
    }
}

fn is_built(item: &Item, evidence: &Evidence, root: &Path) -> bool {
    let name = item.name.as_str();
    let file = |path: String| root.join(path).is_file();
    match item.kind.as_str() {
        "cell" => file(format!("cells/src/{name}.rs")) && evidence.cells.contains(name),
        "corner" => evidence.corners.contains(name),
        "view" if name == "merge" => evidence.targets.contains(name),
        "view" => file(format!("crates/views/src/{name}.rs")),
        "tool" => file(format!("crates/bedge/src/{name}.rs")),
        "block" => file(format!("flow/{name}/config.mk")),
        "study" => file(format!("doc/study/{name}.md")),
        "spec" => evidence.specs.contains(name),
        "fault" => {
            evidence.faults.contains(name)
                || evidence
                    .patches
                    .contains(&format!("tests/faults/{name}.patch"))
        }
        "check" => evidence.targets.contains(name),
        _ => false,
    }
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

/// Notes on success, every error found otherwise.
pub fn check(plan: &str, pending: &str, root: &Path) -> Result<Vec<String>, Vec<String>> {
    let items = parse_plan(plan);
    let rows = parse_pending(pending);
    let evidence = gather(root);
    let (items, rows, evidence) = match (items, rows, evidence) {
        (Ok(items), Ok(rows), Ok(evidence)) => (items, rows, evidence),
        (items, rows, evidence) => {
            let mut errors = items.err().unwrap_or_default();
            errors.extend(rows.err().unwrap_or_default());
            errors.extend(evidence.err().unwrap_or_default());
            return Err(errors);
        }
    };

    let mut errors = Vec::new();
    let mut notes = Vec::new();
    let listed: BTreeMap<&str, &Row> = rows
        .iter()
        .filter(|row| row.key.split(':').next() == Some(UNBUILT))
        .map(|row| (row.key.as_str(), row))
        .collect();
    let planned: BTreeSet<String> = items.iter().map(Item::key).collect();

    for row in listed.values() {
        if !planned.contains(&row.key) {
            errors.push(format!(
                "{PENDING_FILE} line {}: row {} names no item of the plan",
                row.line, row.key
            ));
        }
    }

    let mut built = 0;
    for item in &items {
        let key = item.key();
        match (is_built(item, &evidence, root), listed.get(key.as_str())) {
            (true, Some(row)) => errors.push(format!(
                "{PENDING_FILE} line {}: row {key} is built; remove it",
                row.line
            )),
            (true, None) => {
                built += 1;
                notes.push(format!("built: {} {}", item.kind, item.name));
            }
            (false, Some(_)) => {}
            (false, None) => errors.push(format!(
                "{} {} (the plan, section {}) is neither built nor listed in {PENDING_FILE}",
                item.kind, item.name, item.section
            )),
        }
    }

    let others = rows.len() - listed.len();
    notes.push(format!(
        "{} planned items: {built} built, {} listed; {others} rows of signoff's own",
        items.len(),
        listed.len()
    ));
    if errors.is_empty() {
        Ok(notes)
    } else {
        Err(errors)
    }
}

/// Reads doc/plan.toml and signoff/pending under the root, then checks.
pub fn check_files(root: &Path) -> Result<Vec<String>, Vec<String>> {
    let read = |shown: &str| match read_optional(&root.join(shown), shown) {
        Ok(Some(text)) => Ok(text),
        Ok(None) => Err(format!("{shown}: missing")),
        Err(error) => Err(error),
    };
    match (read(PLAN_FILE), read(PENDING_FILE)) {
        (Ok(plan), Ok(pending)) => check(&plan, &pending, root),
        (plan, pending) => Err(plan.err().into_iter().chain(pending.err()).collect()),
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::sync::atomic::{AtomicUsize, Ordering};

    static COUNTER: AtomicUsize = AtomicUsize::new(0);

    struct Tree(PathBuf);

    impl Tree {
        fn new() -> Tree {
            let number = COUNTER.fetch_add(1, Ordering::SeqCst);
            let path =
                std::env::temp_dir().join(format!("bedge-plan-{}-{number}", std::process::id()));
            let _ = fs::remove_dir_all(&path);
            fs::create_dir_all(&path).unwrap();
            Tree(path)
        }

        fn write(&self, path: &str, text: &str) -> &Tree {
            let path = self.0.join(path);
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::write(path, text).unwrap();
            self
        }
    }

    impl Drop for Tree {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    const XOR3_PLAN: &str = r#"
[[item]]
kind    = "cell"
name    = "be_xor3_1"
section = "1.1"
"#;

    const LIBRARY: &str = "[library]\ncells = [\"be_xor3_1\"]\n";

    fn built_xor3() -> Tree {
        let tree = Tree::new();
        tree.write("cells/src/be_xor3_1.rs", "")
            .write("signoff/central.toml", LIBRARY);
        tree
    }

    fn plan_of(kind: &str, name: &str) -> String {
        format!("[[item]]\nkind = \"{kind}\"\nname = \"{name}\"\nsection = \"1\"\n")
    }

    fn has(result: &Result<Vec<String>, Vec<String>>, text: &str) -> bool {
        match result {
            Ok(_) => false,
            Err(errors) => errors.iter().any(|error| error.contains(text)),
        }
    }

    // built and listed

    #[test]
    fn built_and_listed_fails() {
        let tree = built_xor3();
        let result = check(XOR3_PLAN, "unbuilt:cell:be_xor3_1  not drawn\n", &tree.0);
        assert!(
            has(&result, "row unbuilt:cell:be_xor3_1 is built; remove it"),
            "{result:?}"
        );
    }

    #[test]
    fn neither_built_nor_listed_fails() {
        let tree = Tree::new();
        let result = check(XOR3_PLAN, "", &tree.0);
        assert!(
            has(&result, "cell be_xor3_1 (the plan, section 1.1) is neither"),
            "{result:?}"
        );
    }

    #[test]
    fn built_and_not_listed_passes() {
        let tree = built_xor3();
        let notes = check(XOR3_PLAN, "# comment\n\n", &tree.0).unwrap();
        assert!(notes.contains(&"built: cell be_xor3_1".to_string()));
    }

    #[test]
    fn listed_and_not_built_passes() {
        let tree = Tree::new();
        let pending = "unbuilt:cell:be_xor3_1   not drawn\ncentral:liberty  no Liberty\n";
        let notes = check(XOR3_PLAN, pending, &tree.0).unwrap();
        assert_eq!(
            notes,
            ["1 planned items: 0 built, 1 listed; 1 rows of signoff's own"]
        );
    }

    // cell evidence, each half alone

    #[test]
    fn cell_source_without_library_entry_is_not_built() {
        let tree = Tree::new();
        tree.write("cells/src/be_xor3_1.rs", "")
            .write("signoff/central.toml", "[library]\ncells = []\n");
        assert!(has(
            &check(XOR3_PLAN, "", &tree.0),
            "neither built nor listed"
        ));
    }

    #[test]
    fn library_entry_without_cell_source_is_not_built() {
        let tree = Tree::new();
        tree.write("signoff/central.toml", LIBRARY);
        assert!(has(
            &check(XOR3_PLAN, "", &tree.0),
            "neither built nor listed"
        ));
    }

    #[test]
    fn cell_entry_counts_as_library_cell() {
        let tree = Tree::new();
        tree.write("cells/src/be_xor3_1.rs", "")
            .write("signoff/bedge.toml", "[[cell]]\nname = \"be_xor3_1\"\n");
        assert!(check(XOR3_PLAN, "", &tree.0).is_ok());
    }

    // other kinds

    #[test]
    fn corner_spec_and_fault_from_signoff_files() {
        let tree = Tree::new();
        tree.write(
            "signoff/central.limits.toml",
            "[[corner]]\nname = \"typ_1p20V_25C\"\n[[spec]]\nname = \"detff_hold\"\n",
        )
        .write(
            "signoff/central.toml",
            "[[fault]]\npatch = \"tests/faults/dfff_x_cut.patch\"\n\
             [[fault]]\nname = \"edge_labels_swapped\"\ncommand = \"make test-edges\"\n",
        );
        for (kind, name) in [
            ("corner", "typ_1p20V_25C"),
            ("spec", "detff_hold"),
            ("fault", "dfff_x_cut"),
            ("fault", "edge_labels_swapped"),
        ] {
            assert!(
                check(&plan_of(kind, name), "", &tree.0).is_ok(),
                "{kind} {name}"
            );
        }
        for (kind, name) in [
            ("corner", "slow_1p08V_125C"),
            ("spec", "detff_pulse"),
            ("fault", "cmp42_ci_x4"),
        ] {
            assert!(
                check(&plan_of(kind, name), "", &tree.0).is_err(),
                "{kind} {name}"
            );
        }
    }

    #[test]
    fn files_of_view_tool_block_and_study() {
        let tree = Tree::new();
        tree.write("crates/views/src/gds.rs", "")
            .write("crates/bedge/src/draw.rs", "")
            .write("flow/block_central/config.mk", "")
            .write("doc/study/dfff.md", "");
        for (kind, name) in [
            ("view", "gds"),
            ("tool", "draw"),
            ("block", "block_central"),
            ("study", "dfff"),
        ] {
            assert!(
                check(&plan_of(kind, name), "", &tree.0).is_ok(),
                "{kind} {name}"
            );
        }
        for (kind, name) in [
            ("view", "lef"),
            ("tool", "char"),
            ("block", "block"),
            ("study", "synthesis"),
        ] {
            assert!(
                check(&plan_of(kind, name), "", &tree.0).is_err(),
                "{kind} {name}"
            );
        }
    }

    #[test]
    fn check_and_merge_need_a_makefile_rule() {
        let tree = Tree::new();
        tree.write(
            "Makefile",
            ".PHONY: test-edges merge\nVIEWS := build/views\ntest-plan-all: x\n\
             \ttest-edges: y\ntest-plan: \n\tcargo test\nviews merge: all\n",
        );
        assert!(check(&plan_of("check", "test-plan"), "", &tree.0).is_ok());
        assert!(check(&plan_of("view", "merge"), "", &tree.0).is_ok());
        assert!(check(&plan_of("check", "test-edges"), "", &tree.0).is_err());
        assert!(check(&plan_of("check", "VIEWS"), "", &tree.0).is_err());
    }

    #[test]
    fn release_and_row_are_never_built() {
        let tree = Tree::new();
        tree.write("cells/src/be_detff_r_1.rs", "").write(
            "signoff/bedge.toml",
            "[library]\ncells = [\"be_detff_r_1\"]\n",
        );
        let plan = plan_of("release", "be_detff_r_1") + &plan_of("row", "dense");
        assert!(has(&check(&plan, "", &tree.0), "release be_detff_r_1"));
        let pending =
            "unbuilt:release:be_detff_r_1  next release\nunbuilt:row:dense  next release\n";
        assert!(check(&plan, pending, &tree.0).is_ok());
    }

    // garbled plan

    #[test]
    fn garbled_plan_fails() {
        let tree = Tree::new();
        assert!(has(
            &check("[[item]\nkind = ", "", &tree.0),
            "cannot be parsed"
        ));
    }

    #[test]
    fn item_without_kind_or_name_fails() {
        let tree = Tree::new();
        let result = check(
            "[[item]]\nname = \"be_xor3_1\"\nsection = \"1.1\"\n",
            "",
            &tree.0,
        );
        assert!(has(&result, "item 1 has no kind"));
        let result = check(
            "[[item]]\nkind = \"cell\"\nsection = \"1.1\"\n",
            "",
            &tree.0,
        );
        assert!(has(&result, "item 1 has no name"));
        let result = check(
            "[[item]]\nkind = \"cell\"\nname = \"\"\nsection = \"1.1\"\n",
            "",
            &tree.0,
        );
        assert!(has(&result, "item 1 has no name"));
    }

    #[test]
    fn unknown_kind_and_key_fail() {
        let tree = Tree::new();
        assert!(has(
            &check(&plan_of("cells", "be_xor3_1"), "", &tree.0),
            "unknown kind 'cells'"
        ));
        let plan = XOR3_PLAN.to_string() + "limit = 3\n";
        assert!(has(&check(&plan, "", &tree.0), "unknown key 'limit'"));
    }

    #[test]
    fn duplicate_item_fails() {
        let tree = Tree::new();
        let plan = XOR3_PLAN.to_string() + XOR3_PLAN;
        assert!(has(
            &check(&plan, "", &tree.0),
            "item cell be_xor3_1 is planned twice"
        ));
    }

    #[test]
    fn plan_without_items_fails() {
        let tree = Tree::new();
        assert!(has(&check("", "", &tree.0), "holds no [[item]]"));
    }

    // pending list

    #[test]
    fn pending_row_without_reason_fails() {
        let tree = Tree::new();
        let result = check(XOR3_PLAN, "unbuilt:cell:be_xor3_1\n", &tree.0);
        assert!(
            has(&result, "line 1: row unbuilt:cell:be_xor3_1 has no reason"),
            "{result:?}"
        );
        let result = check(
            XOR3_PLAN,
            "unbuilt:cell:be_xor3_1  x\ncentral:arcs   \n",
            &tree.0,
        );
        assert!(
            has(&result, "line 2: row central:arcs has no reason"),
            "{result:?}"
        );
    }

    #[test]
    fn unbuilt_row_outside_the_plan_fails() {
        let tree = Tree::new();
        let pending = "unbuilt:cell:be_xor3_1  x\nunbuilt:cell:be_xor4_1  not drawn\n";
        assert!(has(
            &check(XOR3_PLAN, pending, &tree.0),
            "row unbuilt:cell:be_xor4_1 names no item"
        ));
        let pending = "unbuilt:cell:be_xor3_1  x\nunbuilt:cell  not drawn\n";
        assert!(has(
            &check(XOR3_PLAN, pending, &tree.0),
            "row unbuilt:cell names no item"
        ));
    }

    #[test]
    fn repeated_pending_row_fails() {
        let tree = Tree::new();
        let pending = "unbuilt:cell:be_xor3_1  x\nunbuilt:cell:be_xor3_1  y\n";
        assert!(has(
            &check(XOR3_PLAN, pending, &tree.0),
            "line 2: row unbuilt:cell:be_xor3_1 repeats line 1"
        ));
    }

    // signoff files

    #[test]
    fn garbled_signoff_file_fails() {
        let tree = Tree::new();
        tree.write("signoff/bedge.toml", "[library\ncells = ");
        let result = check(XOR3_PLAN, "unbuilt:cell:be_xor3_1  x\n", &tree.0);
        assert!(
            has(&result, "signoff/bedge.toml: cannot be parsed"),
            "{result:?}"
        );
    }

    #[test]
    fn malformed_signoff_entries_fail() {
        let tree = Tree::new();
        tree.write(
            "signoff/central.toml",
            "[library]\ncells = \"be_xor3_1\"\n[[corner]]\nprocess = \"tt\"\n",
        );
        let result = check(XOR3_PLAN, "unbuilt:cell:be_xor3_1  x\n", &tree.0);
        assert!(has(&result, "[library] cells is not a list"), "{result:?}");
        assert!(has(&result, "a [[corner]] has no text name"), "{result:?}");
        tree.write("signoff/central.toml", "[[fault]]\nfails = \"lvs\"\n");
        let result = check(XOR3_PLAN, "unbuilt:cell:be_xor3_1  x\n", &tree.0);
        assert!(
            has(&result, "a [[fault]] has neither name nor patch"),
            "{result:?}"
        );
    }

    // files

    #[test]
    fn check_files_reads_both_files() {
        let tree = built_xor3();
        tree.write(PLAN_FILE, XOR3_PLAN)
            .write(PENDING_FILE, "central:arcs  no Liberty yet\n");
        assert!(check_files(&tree.0).is_ok());
    }

    #[test]
    fn check_files_fails_on_a_missing_file() {
        let tree = built_xor3();
        tree.write(PLAN_FILE, XOR3_PLAN);
        assert_eq!(
            check_files(&tree.0),
            Err(vec!["signoff/pending: missing".to_string()])
        );
        let tree = built_xor3();
        tree.write(PENDING_FILE, "");
        assert_eq!(
            check_files(&tree.0),
            Err(vec!["doc/plan.toml: missing".to_string()])
        );
    }
}
