use std::path::PathBuf;
use std::process::{Command, Output};

/// Runs the built onrow command from the crate's root.
pub fn onrow(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_onrow"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("onrow runs")
}

/// An empty folder of this test process.
pub fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("onrow-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// Builds one cell of a netlist folder into a scratch folder of its own name.
pub fn build_in(folder: &str, cell: &str) -> (Output, PathBuf) {
    let dir = scratch(cell);
    let out = onrow(&["build", "--out", dir.to_str().unwrap(), "--cells", folder, cell]);
    (out, dir)
}
