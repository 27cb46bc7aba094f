use onrow::build::Context;
use onrow::error::{Error, Result};
use onrow::write;
use std::io::Write;
use std::path::{Path, PathBuf};

const USAGE: &str =
    "usage: onrow build [--out DIR] [--template FILE] [--cells DIR] CELL...\n       onrow rules [--template FILE]";

struct Options {
    out: PathBuf,
    template: PathBuf,
    netlists: PathBuf,
    cells: Vec<String>,
}

fn parse(args: &[String]) -> Result<Options> {
    let mut options = Options {
        out: "build".into(),
        template: "templates/hv33.toml".into(),
        netlists: "cells".into(),
        cells: Vec::new(),
    };
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--out" | "--template" | "--cells" => {
                let value = args
                    .get(i + 1)
                    .ok_or_else(|| Error(format!("{} needs a value\n{USAGE}", args[i])))?;
                match args[i].as_str() {
                    "--out" => options.out = value.into(),
                    "--template" => options.template = value.into(),
                    _ => options.netlists = value.into(),
                }
                i += 2;
            }
            flag if flag.starts_with('-') => return Err(Error(format!("unknown option {flag}\n{USAGE}"))),
            cell => {
                options.cells.push(cell.to_string());
                i += 1;
            }
        }
    }
    Ok(options)
}

fn write_file(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| Error(format!("{}: {e}", dir.display())))?;
    }
    std::fs::write(path, text).map_err(|e| Error(format!("{}: {e}", path.display())))
}

fn build(options: &Options) -> Result<()> {
    if options.cells.is_empty() {
        return Err(Error(format!("no cell named\n{USAGE}")));
    }
    let ctx = Context::load(&options.template)?;
    let out = &options.out;
    write_file(
        &out.join("lef").join(format!("{}.lef", ctx.template.site_name)),
        &write::site_lef(&ctx.template)?,
    )?;
    for cell in &options.cells {
        let synthesis = ctx.synthesise_with_figures(&options.netlists.join(format!("{cell}.sp")))?;
        let (netlist, layout) = (&synthesis.netlist, &synthesis.layout);
        ctx.check_ties(layout)?;
        let gds = out.join("gds").join(format!("{cell}.gds"));
        std::fs::create_dir_all(gds.parent().unwrap()).map_err(|e| Error(format!("{e}")))?;
        write::gds(layout, &ctx.rules, &gds)?;
        write_file(
            &out.join("lef").join(format!("{cell}.lef")),
            &write::lef(layout, netlist, &ctx.template)?,
        )?;
        write_file(
            &out.join("cdl").join(format!("{cell}.cdl")),
            &write::cdl(netlist, layout.width, &ctx.template)?,
        )?;
        let verilog = out.join("verilog").join(format!("{cell}.v"));
        match write::verilog(netlist) {
            Ok(text) => write_file(&verilog, &text)?,
            Err(reason) => {
                // a model from an earlier build would stand for a cell it no longer describes
                match std::fs::remove_file(&verilog) {
                    Ok(()) => {}
                    Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
                    Err(e) => return Err(Error(format!("{}: {e}", verilog.display()))),
                }
                note(&format!("{reason}, so no Verilog model is written"));
            }
        }
        say(&format!(
            "{cell}: {:.3} x {:.3} um, {} sites",
            layout.width as f64 / 1000.0,
            layout.height as f64 / 1000.0,
            layout.width / ctx.template.site
        ));
        let tracks = onrow::design_rules::usable_tracks(&ctx.template, &ctx.design).len();
        let (busiest, wires) = synthesis.busiest;
        if synthesis.columns > 1 {
            say(&format!(
                "  {} columns, largest crossing {}, worst boundary {}, {wires} Metal1 tracks used at columns {busiest}|{} of {tracks}",
                synthesis.columns,
                synthesis.largest,
                synthesis.crossing,
                busiest + 1
            ));
            let (b, wires) = synthesis.busiest_m2;
            if wires == 0 {
                say("  no horizontal Metal2");
            } else {
                let site = ctx.template.site;
                say(&format!(
                    "  horizontal Metal2: {wires} tracks used at columns {b}|{}, over {} of the {} block Metal2 tracks",
                    b + 1,
                    onrow::compact::sites_under_horizontal_m2(layout, site),
                    layout.width / site + 1
                ));
            }
            if let Some((pair, apart)) = layout
                .pairs
                .iter()
                .min_by_key(|(pair, apart)| (apart - pair.min_nm, *apart))
            {
                say(&format!(
                    "  {} critical pairs kept, the closest {} {} at {:.3} um of {:.3} um",
                    layout.pairs.len(),
                    pair.a,
                    pair.b,
                    *apart as f64 / 1000.0,
                    pair.min_nm as f64 / 1000.0
                ));
            }
        } else {
            let noun = if synthesis.columns == 1 { "column" } else { "columns" };
            say(&format!("  {} {noun}, {tracks} Metal1 tracks", synthesis.columns));
        }
    }
    Ok(())
}

fn rules_command(options: &Options) -> Result<()> {
    let ctx = Context::load(&options.template)?;
    for rule in ctx.rules.asked() {
        say(&rule.to_string());
    }
    for (model, limits) in [("sg13_hv_nmos", &ctx.limits.nmos), ("sg13_hv_pmos", &ctx.limits.pmos)] {
        for (what, limit, unit) in [
            ("l at least", &limits.min_l, " um"),
            ("l at most", &limits.max_l, " um"),
            ("w/ng at least", &limits.min_w, " um"),
            ("w/ng at most", &limits.max_w, " um"),
            ("ng at most", &limits.max_ng, ""),
        ] {
            let value = if unit.is_empty() {
                limit.value.to_string()
            } else {
                format!("{}", limit.value as f64 / 1000.0)
            };
            say(&format!("{model} {what} {value}{unit}  {}", limit.source));
        }
    }
    Ok(())
}

/// Writes a line to standard output. A closed pipe (`onrow rules | head`) ends the program
/// quietly with the status a shell gives a program stopped by SIGPIPE.
fn say(line: &str) {
    let mut out = std::io::stdout().lock();
    if let Err(e) = writeln!(out, "{line}").and_then(|()| out.flush()) {
        if e.kind() == std::io::ErrorKind::BrokenPipe {
            std::process::exit(141);
        }
        let _ = writeln!(std::io::stderr(), "onrow: standard output: {e}");
        std::process::exit(1);
    }
}

/// A one-line note on standard error. A closed standard error is ignored.
fn note(line: &str) {
    let _ = writeln!(std::io::stderr(), "onrow: note: {line}");
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(|s| s.as_str()) {
        Some("build") => parse(&args[1..]).and_then(|o| build(&o)),
        Some("rules") => parse(&args[1..]).and_then(|o| rules_command(&o)),
        _ => Err(Error(USAGE.into())),
    };
    if let Err(e) = result {
        let _ = writeln!(std::io::stderr(), "onrow: {e}");
        std::process::exit(1);
    }
}
