// ============================================================================
// plan.rs : every planned item built or pending
// ============================================================================

use std::path::Path;

#[test]
fn repository_plan_is_built_or_pending() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    match bedge::plan::check_files(&root) {
        Ok(notes) => {
            for note in notes {
                println!("{note}");
            }
        }
        Err(errors) => panic!("plan check failed:\n{}", errors.join("\n")),
    }
}
