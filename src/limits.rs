use crate::error::{err, Error, Result};
use crate::kit::Model;
use crate::rules::{Kind, Rules};
use crate::units::parse_nm;
use std::path::{Path, PathBuf};

const PYCELL_FOLDER: &str = "libs.tech/klayout/python/sg13g2_pycell_lib";
const PYCELL_TECH: &str = "sg13_tech.py";

/// One limit of a device and where the kit gives it.
#[derive(Debug, Clone, PartialEq)]
pub struct Limit {
    pub value: i64,     // nm, or a count of fingers
    pub source: String, // key, file and line
}

/// Length, width and finger limits of one MOS model. Widths are per finger, as the PyCells
/// draw a device of w and ng as ng fingers of w/ng.
#[derive(Debug, Clone, PartialEq)]
pub struct MosLimits {
    pub min_l: Limit,
    pub max_l: Limit,
    pub min_w: Limit,
    pub max_w: Limit,
    pub max_ng: Limit,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DeviceLimits {
    pub nmos: MosLimits, // sg13_hv_nmos
    pub pmos: MosLimits, // sg13_hv_pmos
    pub file: PathBuf,
}

/// A rule value given to DeviceLimits::parse, such as Gat.a3 with its source.
#[derive(Debug, Clone, PartialEq)]
pub struct LengthRule {
    pub name: String,
    pub nm: i64,
    pub source: String,
}

impl DeviceLimits {
    /// Reads the limits from the technology JSON that the kit's PyCells read, and checks the
    /// minimum lengths against Gat.a3 (3.3 V NFET) and Gat.a4 (3.3 V PFET).
    pub fn load(rules: &Rules, pdk_root: &Path, kit: &str) -> Result<DeviceLimits> {
        let file = pycell_json(pdk_root, kit)?;
        let text = std::fs::read_to_string(&file).map_err(|e| {
            Error(format!(
                "{}: cannot read the PyCell technology JSON: {e}",
                file.display()
            ))
        })?;
        let rule = |name: &str| -> Result<LengthRule> {
            let found = rules.get(name, Kind::Length)?;
            Ok(LengthRule {
                name: name.to_string(),
                nm: rules.nm(name, Kind::Length)?,
                source: format!("{}:{}", found.json.display(), found.json_line),
            })
        };
        DeviceLimits::parse(&text, &file, &rule("Gat.a3")?, &rule("Gat.a4")?)
    }

    pub fn parse(text: &str, file: &Path, gat_a3: &LengthRule, gat_a4: &LengthRule) -> Result<DeviceLimits> {
        let json: serde_json::Value =
            serde_json::from_str(text).map_err(|e| Error(format!("{}:{}: {e}", file.display(), e.line())))?;
        let Some(params) = json.get("techParams").and_then(|params| params.as_object()) else {
            return err(format!("{}: no object techParams", file.display()));
        };
        let limits = |prefix: &str, gate: &LengthRule| -> Result<MosLimits> {
            let get = |suffix: &str| -> Result<Limit> {
                let key = format!("{prefix}_{suffix}");
                let at = match key_line(text, &key) {
                    0 => file.display().to_string(),
                    line => format!("{}:{line}", file.display()),
                };
                let value = match params.get(&key) {
                    None => return err(format!("{}: no key {key} in techParams", file.display())),
                    Some(serde_json::Value::String(value)) => value.clone(),
                    Some(serde_json::Value::Number(value)) => value.to_string(),
                    Some(other) => return err(format!("{at}: {key} = {other} is not a number")),
                };
                let parsed = if suffix == "maxNG" {
                    match value.parse::<i64>() {
                        Ok(count) if count >= 1 => Ok(count),
                        _ => Err(format!("{value} is not a whole number of fingers")),
                    }
                } else {
                    // the PyCells give lengths in metres, with or without a scale suffix
                    parse_nm(&value).and_then(|nm| {
                        if nm > 0 {
                            Ok(nm)
                        } else {
                            Err("it must be positive".to_string())
                        }
                    })
                };
                match parsed {
                    Ok(value) => Ok(Limit {
                        value,
                        source: format!("{key} at {at}"),
                    }),
                    Err(reason) => err(format!("{at}: garbled {key} = {value}: {reason}")),
                }
            };
            let mut limits = MosLimits {
                min_l: get("minL")?,
                max_l: get("maxL")?,
                min_w: get("minW")?,
                max_w: get("maxW")?,
                max_ng: get("maxNG")?,
            };
            if limits.min_l.value != gate.nm {
                return err(format!(
                    "{} gives {} nm, but {} at {} gives {} nm",
                    limits.min_l.source, limits.min_l.value, gate.name, gate.source, gate.nm
                ));
            }
            limits.min_l.source = format!("{} and {} at {}", limits.min_l.source, gate.name, gate.source);
            for (least, most) in [(&limits.min_l, &limits.max_l), (&limits.min_w, &limits.max_w)] {
                if least.value > most.value {
                    return err(format!(
                        "{} gives {} nm, more than the {} nm of {}",
                        least.source, least.value, most.value, most.source
                    ));
                }
            }
            Ok(limits)
        };
        Ok(DeviceLimits {
            nmos: limits("nmosHV", gat_a3)?,
            pmos: limits("pmosHV", gat_a4)?,
            file: file.to_path_buf(),
        })
    }

    pub fn of(&self, model: Model) -> Option<&MosLimits> {
        match model {
            Model::HvNmos => Some(&self.nmos),
            Model::HvPmos => Some(&self.pmos),
            Model::Ntap | Model::Ptap => None,
        }
    }
}

/// The technology JSON that the PyCells read, found as sg13_tech.py finds it: the file
/// techName + "_tech.json" beside the script.
pub fn pycell_json(pdk_root: &Path, kit: &str) -> Result<PathBuf> {
    let folder = pdk_root.join(kit).join(PYCELL_FOLDER);
    let script = folder.join(PYCELL_TECH);
    let text = std::fs::read_to_string(&script).map_err(|e| {
        Error(format!(
            "kit {kit}: cannot read the PyCell technology {}: {e}",
            script.display()
        ))
    })?;
    let changed = |what: &str| Error(format!("{} no longer {what} as onrow expects", script.display()));
    let name = text
        .lines()
        .find_map(|line| {
            let value = line.trim().strip_prefix("techName = \"")?;
            value.strip_suffix('"').map(str::to_string)
        })
        .ok_or_else(|| changed("sets techName"))?;
    let compact: String = text.split_whitespace().collect();
    if !compact.contains("jsonTechFile=techName+\"_tech.json\"")
        || !compact.contains("os.path.join(os.path.dirname(__file__),jsonTechFile)")
    {
        return Err(changed("names its JSON file"));
    }
    if name.is_empty() || name.contains(['/', '\\']) || name.starts_with('.') {
        return Err(changed("sets a plain techName"));
    }
    Ok(folder.join(format!("{name}_tech.json")))
}

/// Line of the first `"KEY":` in a JSON text, 0 when it is absent.
fn key_line(text: &str, key: &str) -> usize {
    let quoted = format!("\"{key}\"");
    text.lines()
        .position(|line| line.trim_start().starts_with(&quoted))
        .map_or(0, |index| index + 1)
}
