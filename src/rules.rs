use crate::error::{Error, Result};
use rust_decimal::prelude::ToPrimitive;
use rust_decimal::Decimal;
use serde_json::Value;
use std::collections::{BTreeSet, HashMap, HashSet};
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

const MAIN_DECK: &str = "ihp-sg13g2.drc";
const EXTRA_DECK: &str = "rule_decks/sg13g2_maximal.drc";
const LAYERS: &str = "rule_decks/layers_def.drc";

const INCLUDE_DEPTH: usize = 8;
const STATEMENT_LINES: usize = 64;
const FLOW_STEPS: usize = 256; // per output, for data flow and loop ranges
const EXPANSION_LIMIT: usize = 4096;
const FOLLOW_LIMIT: usize = 8; // assignments followed from a block that only names a layer set

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Length,
    Enclosure,
    Area,
    Count,
}

impl Kind {
    fn unit(self) -> &'static str {
        match self {
            Kind::Length | Kind::Enclosure => "um",
            Kind::Area => "um2",
            Kind::Count => "",
        }
    }
}

impl fmt::Display for Kind {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Kind::Length => "length",
            Kind::Enclosure => "enclosure",
            Kind::Area => "area",
            Kind::Count => "count",
        })
    }
}

#[derive(Debug, Clone)]
pub struct Rule {
    pub name: String, // deck name, such as "M1.b"
    pub kind: Kind,
    pub value: f64,    // um, um2 or a count
    pub json: PathBuf, // the JSON the main deck takes the value from, or the extra deck for a typed value
    pub json_line: usize,
    pub deck: PathBuf, // the deck whose output() names the rule
    pub deck_line: usize,
    pub typed: Option<(PathBuf, usize, f64)>, // value typed into the extra deck's message
    pub code: Option<(PathBuf, usize, f64)>,  // the number in the extra deck's code that gives the value
}

impl fmt::Display for Rule {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let unit = self.kind.unit();
        let value = if unit.is_empty() {
            format!("{}", self.value)
        } else {
            format!("{} {unit}", self.value)
        };
        write!(
            f,
            "{:<8} {value:<12} {:<9} value {}:{}  output {}:{}",
            self.name,
            self.kind,
            self.json.display(),
            self.json_line,
            self.deck.display(),
            self.deck_line
        )?;
        if let Some((path, line, typed)) = &self.typed {
            write!(f, "  typed {typed} at {}:{line}", path.display())?;
        }
        if let Some((path, line, code)) = &self.code {
            write!(f, "  code {code} at {}:{line}", path.display())?;
        }
        Ok(())
    }
}

/// The files that run_drc.py reads, found as it finds them.
#[derive(Debug, Clone)]
pub struct Paths {
    pub main_deck: PathBuf,
    pub extra_deck: PathBuf,
    pub json: PathBuf,         // the JSON that run_drc.py picks
    pub default_json: PathBuf, // the JSON the main deck merges over it
    pub layers: PathBuf,
}

impl Paths {
    pub fn of_kit(pdk_root: &Path, kit: &str) -> Result<Paths> {
        let drc = pdk_root.join(kit).join("libs.tech/klayout/tech/drc");
        let runner = drc.join("run_drc.py");
        let text = fs::read_to_string(&runner).map_err(|e| {
            Error(format!(
                "kit {kit}: cannot read the DRC runner {}: {e}",
                runner.display()
            ))
        })?;
        for deck in [MAIN_DECK, "sg13g2_maximal"] {
            if !text.contains(deck) {
                return Err(Error(format!("{} no longer names the deck {deck}", runner.display())));
            }
        }
        let tech = drc.join(runner_path(&text, "tech_rule_path", &runner)?);
        let default = drc.join(runner_path(&text, "default_rule_path", &runner)?);
        let json = if tech.is_file() { tech } else { default.clone() };
        Ok(Paths {
            main_deck: drc.join(MAIN_DECK),
            extra_deck: drc.join(EXTRA_DECK),
            json: tidy(json),
            default_json: tidy(default),
            layers: drc.join(LAYERS),
        })
    }
}

// the first string literal after "NAME =" in run_drc.py
fn runner_path(text: &str, name: &str, runner: &Path) -> Result<String> {
    let missing = || Error(format!("{} does not set {name} as expected", runner.display()));
    let at = text.find(&format!("{name} =")).ok_or_else(missing)?;
    let rest = &text[at..text.len().min(at + 300)];
    let open = rest.find('"').ok_or_else(missing)?;
    let close = rest[open + 1..].find('"').ok_or_else(missing)?;
    Ok(rest[open + 1..open + 1 + close].to_string())
}

fn tidy(path: PathBuf) -> PathBuf {
    fs::canonicalize(&path).unwrap_or(path)
}

pub struct Rules {
    paths: Paths,
    json: Table,
    default: Option<Table>, // absent when run_drc.py picks the default file itself
    main: Deck,
    extra: Deck,
    layers: HashMap<String, (i16, i16)>,
    grid: Decimal, // um
    grid_nm: i64,
    grid_area: Decimal, // um2
    grid_source: (PathBuf, usize),
    asked: Mutex<Vec<Rule>>,
}

impl Rules {
    /// Reads the decks and JSON of KIT under PDK_ROOT, as run_drc.py finds them.
    pub fn open(pdk_root: &Path, kit: &str) -> Result<Rules> {
        Rules::from_paths(&Paths::of_kit(pdk_root, kit)?)
    }

    /// Reads PDK_ROOT from the environment.
    pub fn from_env(kit: &str) -> Result<Rules> {
        let root = crate::kit::pdk_root().map_err(|e| {
            Error(format!(
                "{e}, so the DRC runner $PDK_ROOT/{kit}/libs.tech/klayout/tech/drc/run_drc.py and its decks cannot be found"
            ))
        })?;
        Rules::open(&root, kit)
    }

    /// Reads the files that PATHS names, which tests point at their own cases.
    pub fn from_paths(paths: &Paths) -> Result<Rules> {
        let json = Table::load(&paths.json)?;
        // the main deck reads both files and lets the default file win
        let default = if tidy(paths.default_json.clone()) == tidy(paths.json.clone()) {
            None
        } else {
            Some(Table::load(&paths.default_json)?)
        };
        let main = Deck::load(&paths.main_deck, true)?;
        let extra = Deck::load(&paths.extra_deck, false)?;
        let layers = load_layers(&paths.layers)?;
        let mut rules = Rules {
            paths: paths.clone(),
            json,
            default,
            main,
            extra,
            layers,
            grid: Decimal::ZERO,
            grid_nm: 0,
            grid_area: Decimal::ZERO,
            grid_source: (PathBuf::new(), 0),
            asked: Mutex::new(Vec::new()),
        };

        // grid
        let (grid, path, line) = rules
            .json_number("grid", "grid")?
            .ok_or_else(|| Error(format!("no key grid in {}", rules.paths.json.display())))?;
        let nm = grid
            .checked_mul(Decimal::ONE_THOUSAND)
            .filter(|nm| nm.fract().is_zero() && nm.is_sign_positive() && !nm.is_zero())
            .and_then(|nm| nm.to_i64());
        let (Some(nm), Some(area)) = (nm, grid.checked_mul(grid)) else {
            return Err(Error(format!(
                "grid = {grid} in {}:{line} is not a positive whole number of nm",
                path.display()
            )));
        };
        rules.grid = grid;
        rules.grid_nm = nm;
        rules.grid_area = area;
        rules.grid_source = (path, line);
        Ok(rules)
    }

    pub fn paths(&self) -> &Paths {
        &self.paths
    }

    pub fn get(&self, name: &str, kind: Kind) -> Result<Rule> {
        let main_hits = self.main.names.get(name);
        let extra_hits = self.extra.names.get(name);
        let deck_hit = match main_hits.or(extra_hits).and_then(|hits| hits.first()) {
            Some(hit) => hit,
            None => return Err(self.not_found(name)),
        };
        // A rule that only the extra deck holds, with no JSON key of its own or of its family
        // (M2.c1), takes the value typed into the extra deck's message, and names that line as
        // its source. Without a typed value it stops.
        let typed_only = || {
            extra_hits
                .into_iter()
                .flatten()
                .find_map(|hit| hit.typed.map(|t| (t, hit)))
        };
        let (key, value, json, json_line) = match self.key_for(name, main_hits, deck_hit) {
            Ok(key) => {
                let (value, json, json_line) = self.json_number(name, &key)?.ok_or_else(|| {
                    Error(format!(
                        "rule {name}: {}:{} outputs it, but {} has no key {key}",
                        deck_hit.file.display(),
                        deck_hit.line,
                        self.paths.json.display()
                    ))
                })?;
                (key, value, json, json_line)
            }
            Err(e) => match (main_hits, typed_only()) {
                (None, Some((t, hit))) => (format!("the message of {name}"), t, hit.file.clone(), hit.line),
                _ => return Err(e),
            },
        };
        self.check_kind(name, kind, value, &key, &json, json_line)?;

        // values typed into the extra deck's messages
        let mut typed = None;
        for hit in extra_hits.into_iter().flatten() {
            if let Some(t) = hit.typed {
                if t != value {
                    return Err(Error(format!(
                        "rule {name}: {}:{} types {t}, but {}:{json_line} gives {key} = {value}",
                        hit.file.display(),
                        hit.line,
                        json.display()
                    )));
                }
                if typed.is_none() {
                    typed = Some((hit.file.clone(), hit.line, to_f64(t)));
                }
            }
        }

        // numbers in the extra deck's code
        let mut code = None;
        let source = format!("{}:{json_line} gives {key} = {value}", json.display());
        for hit in extra_hits.into_iter().flatten() {
            let Some(numbers) = &hit.code else { continue };
            let number = code_number(name, kind, hit, numbers, value, &source)?;
            if code.is_none() {
                code = Some((hit.file.clone(), number.line, to_f64(number.value)));
            }
        }

        let rule = Rule {
            name: name.to_string(),
            kind,
            value: to_f64(value),
            json,
            json_line,
            deck: deck_hit.file.clone(),
            deck_line: deck_hit.line,
            typed,
            code,
        };
        let mut asked = self.asked.lock().unwrap_or_else(|e| e.into_inner());
        if !asked.iter().any(|r| r.name == rule.name && r.kind == rule.kind) {
            asked.push(rule.clone());
        }
        Ok(rule)
    }

    /// Every rule that get() has returned, in the order first asked.
    pub fn asked(&self) -> Vec<Rule> {
        self.asked.lock().unwrap_or_else(|e| e.into_inner()).clone()
    }

    /// A length or enclosure in nanometres.
    pub fn nm(&self, name: &str, kind: Kind) -> Result<i64> {
        if !matches!(kind, Kind::Length | Kind::Enclosure) {
            return Err(Error(format!(
                "rule {name}: nm() gives lengths and enclosures in nm, not {kind} values"
            )));
        }
        Ok((self.get(name, kind)?.value * 1e3).round() as i64)
    }

    /// An area in square nanometres.
    pub fn area_nm2(&self, name: &str) -> Result<i64> {
        Ok((self.get(name, Kind::Area)?.value * 1e6).round() as i64)
    }

    pub fn grid_nm(&self) -> i64 {
        self.grid_nm
    }

    /// The JSON file and line of the grid.
    pub fn grid_source(&self) -> (&Path, usize) {
        (&self.grid_source.0, self.grid_source.1)
    }

    /// GDS layer and datatype of a layer named in layers_def.drc, such as "activ_drw".
    pub fn layer(&self, name: &str) -> Result<(i16, i16)> {
        self.layers.get(name).copied().ok_or_else(|| {
            Error(format!(
                "layer {name} is not defined in {}",
                self.paths.layers.display()
            ))
        })
    }

    // KEY LOOKUP

    fn key_for(&self, name: &str, main_hits: Option<&Vec<Hit>>, deck_hit: &Hit) -> Result<String> {
        if let Some(hit) = main_hits.and_then(|hits| hits.first()) {
            return match (&hit.template, &hit.key) {
                (false, _) => Ok(underscore(name)),
                (true, Some(key)) => Ok(key.clone()),
                (true, None) => Err(Error(format!(
                    "rule {name}: {}:{} outputs it from a loop, but no drc_rules read that feeds the output \
                     matches the name",
                    hit.file.display(),
                    hit.line
                ))),
            };
        }

        // An extra-deck name without a key of its own (M2.d) takes the key of the main-deck loop
        // that covers its family, so M2.d reads Mn_d because the loop that outputs M#{met_no}.b
        // for 2 to 5 reads Mn_b. A name that no loop covers stops here.
        let own = underscore(name);
        if self.has_key(&own) {
            return Ok(own);
        }
        let mut keys = BTreeSet::new();
        let mut loops = Vec::new();
        for family in &self.main.families {
            if let Some(key) = family.key_for(name) {
                if keys.insert(key) {
                    loops.push(format!("{}:{}", family.file.display(), family.line));
                }
            }
        }
        let at = format!("{}:{}", deck_hit.file.display(), deck_hit.line);
        let json = self.paths.json.display();
        match keys.len() {
            0 => Err(Error(format!(
                "rule {name}: {at} outputs it, but {json} has no key {own} and no loop of the main deck \
                 {} covers the name",
                self.paths.main_deck.display()
            ))),
            1 => {
                let key = keys.into_iter().next().unwrap_or_default();
                if self.has_key(&key) {
                    Ok(key)
                } else {
                    Err(Error(format!(
                        "rule {name}: {at} outputs it, but {json} has neither {own} nor the key {key} \
                         of its family (the loop at {})",
                        loops.join(", ")
                    )))
                }
            }
            _ => Err(Error(format!(
                "rule {name}: {at} outputs it, {json} has no key {own}, and the loops at {} give \
                 different keys ({})",
                loops.join(", "),
                keys.into_iter().collect::<Vec<_>>().join(", ")
            ))),
        }
    }

    fn has_key(&self, key: &str) -> bool {
        self.json.values.contains_key(key)
            || self
                .default
                .as_ref()
                .is_some_and(|table| table.values.contains_key(key))
    }

    // value, file and line of KEY, with the default file as the main deck merges it
    fn json_number(&self, name: &str, key: &str) -> Result<Option<(Decimal, PathBuf, usize)>> {
        let own = self.json.values.get(key).map(|v| (v, &self.json));
        let fallback = self
            .default
            .as_ref()
            .and_then(|table| table.values.get(key).map(|v| (v, table)));
        if let (Some((a, table_a)), Some((b, table_b))) = (own, fallback) {
            if !same_number(a, b) {
                return Err(Error(format!(
                    "rule {name}: {key} is {a} in {}:{}, but {b} in {}:{}, which the main deck takes",
                    table_a.path.display(),
                    table_a.line(key),
                    table_b.path.display(),
                    table_b.line(key)
                )));
            }
        }
        // tech_rules.merge(default_rules), so the default file wins for every key it holds
        let Some((value, table)) = fallback.or(own) else {
            return Ok(None);
        };
        let line = table.line(key);
        let Some(number) = value.as_f64().filter(|v| v.is_finite()) else {
            return Err(Error(format!(
                "rule {name}: {key} = {value} in {}:{line} is not a number",
                table.path.display()
            )));
        };
        match exact(number) {
            Some(exact) => Ok(Some((exact, table.path.clone(), line))),
            None => Err(Error(format!(
                "rule {name}: {key} = {value} in {}:{line} cannot be held exactly as a decimal",
                table.path.display()
            ))),
        }
    }

    // KIND CHECKS

    fn unit(&self, kind: Kind) -> Decimal {
        match kind {
            Kind::Length | Kind::Enclosure => self.grid,
            Kind::Area => self.grid_area,
            Kind::Count => Decimal::ONE,
        }
    }

    fn check_kind(&self, name: &str, kind: Kind, value: Decimal, key: &str, json: &Path, line: usize) -> Result<()> {
        let whole = value.checked_rem(self.unit(kind)).is_some_and(|rest| rest.is_zero());
        let problem = match kind {
            Kind::Length if !whole => Some(format!("is off the {} um grid", self.grid)),
            Kind::Length if value <= Decimal::ZERO => Some("is not positive".to_string()),
            Kind::Enclosure if !whole => Some(format!("is off the {} um grid", self.grid)),
            Kind::Enclosure if value < Decimal::ZERO => Some("is negative".to_string()),
            Kind::Area if !whole => Some(format!(
                "is not a multiple of the grid squared ({} um2)",
                self.grid_area
            )),
            Kind::Area if value <= Decimal::ZERO => Some("is not positive".to_string()),
            Kind::Count if !whole => Some("is not a whole number".to_string()),
            Kind::Count if value < Decimal::ZERO => Some("is negative".to_string()),
            _ => None,
        };
        match problem {
            Some(problem) => Err(Error(format!(
                "rule {name} ({kind}): {key} = {value} in {}:{line} {problem}",
                json.display()
            ))),
            None => Ok(()),
        }
    }

    fn not_found(&self, name: &str) -> Error {
        let mut message = format!(
            "rule {name}: no output(\"{name}\") in {} or the {} files it includes, nor in {}",
            self.paths.main_deck.display(),
            self.main.files - 1,
            self.paths.extra_deck.display()
        );
        for open in self.main.unexpanded.iter().chain(&self.extra.unexpanded) {
            if name.len() > open.prefix.len() + open.suffix.len()
                && name.starts_with(&open.prefix)
                && name.ends_with(&open.suffix)
            {
                message += &format!(
                    "; {}:{} outputs \"{}#{{..}}{}\", whose values could not be read",
                    open.file.display(),
                    open.line,
                    open.prefix,
                    open.suffix
                );
            }
        }
        Error(message)
    }
}

// The number of an extra-deck block that gives VALUE. A block may hold several numbers in the
// rule's unit (a sizing step beside the distance it checks, the size of a via beside its
// enclosure), so the code agrees when one of them equals VALUE and stops when none does.
// SOURCE says where VALUE comes from.
fn code_number<'a>(
    name: &str,
    kind: Kind,
    hit: &Hit,
    numbers: &'a Code,
    value: Decimal,
    source: &str,
) -> Result<&'a CodeNumber> {
    let file = hit.file.display();
    let at = format!("the block that outputs it at {file}:{}", hit.line);
    let numbers = numbers
        .as_ref()
        .map_err(|reason| Error(format!("rule {name}: {at} cannot be read, because {reason}")))?;
    let area = match kind {
        Kind::Length | Kind::Enclosure => false,
        Kind::Area => true,
        Kind::Count => {
            return Err(Error(format!(
                "rule {name}: {at} gives a count, which is not read from code"
            )))
        }
    };
    let unit = kind.unit();
    let candidates: Vec<&CodeNumber> = numbers.iter().filter(|n| n.area == area).collect();
    if candidates.is_empty() {
        return Err(Error(format!("rule {name}: {at} holds no number in {unit}")));
    }
    if let Some(number) = candidates.iter().find(|n| n.value == value) {
        return Ok(number);
    }
    let found: Vec<String> = candidates
        .iter()
        .map(|n| format!("{} {unit} at {file}:{}", n.value, n.line))
        .collect();
    Err(Error(format!(
        "rule {name}: {at} gives {}, but {source}",
        found.join(" and ")
    )))
}

fn underscore(name: &str) -> String {
    name.replace('.', "_")
}

// The shortest decimal that reads back as V. The main deck's JSON parser gives it the same double,
// so a value is judged on the grid exactly, without a float tolerance.
fn exact(v: f64) -> Option<Decimal> {
    Decimal::from_str_exact(&v.to_string()).ok()
}

fn to_f64(v: Decimal) -> f64 {
    v.to_string().parse().unwrap_or(f64::NAN)
}

fn same_number(a: &Value, b: &Value) -> bool {
    match (a.as_f64(), b.as_f64()) {
        (Some(x), Some(y)) => x == y,
        _ => a == b,
    }
}

// JSON

struct Table {
    path: PathBuf,
    values: serde_json::Map<String, Value>,
    lines: HashMap<String, usize>,
}

impl Table {
    fn load(path: &Path) -> Result<Table> {
        let text = fs::read_to_string(path)
            .map_err(|e| Error(format!("cannot read the rule values {}: {e}", path.display())))?;
        let root: Value =
            serde_json::from_str(&text).map_err(|e| Error(format!("garbled JSON in {}: {e}", path.display())))?;
        let values = match root.get("drc_rules") {
            Some(Value::Object(values)) => values.clone(),
            _ => return Err(Error(format!("no drc_rules object in {}", path.display()))),
        };
        Ok(Table {
            path: path.to_path_buf(),
            values,
            lines: rule_key_lines(&text),
        })
    }

    fn line(&self, key: &str) -> usize {
        self.lines.get(key).copied().unwrap_or(0)
    }
}

// Lines of the keys of the top-level "drc_rules" object. The text has already parsed as JSON;
// a repeated key keeps its last line, as the parsers keep its last value.
fn rule_key_lines(text: &str) -> HashMap<String, usize> {
    let mut lines = HashMap::new();
    let bytes = text.as_bytes();
    let (mut i, mut line, mut depth) = (0, 1, 0usize);
    let mut rules_pending = false;
    let mut inside = false;
    while i < bytes.len() {
        match bytes[i] {
            b'\n' => line += 1,
            b'{' | b'[' => {
                depth += 1;
                if rules_pending && bytes[i] == b'{' && depth == 2 {
                    inside = true;
                }
                rules_pending = false;
            }
            b'}' | b']' => {
                depth = depth.saturating_sub(1);
                if depth < 2 {
                    inside = false;
                }
            }
            b'"' => {
                let start = i + 1;
                let key_line = line;
                i += 1;
                while i < bytes.len() && bytes[i] != b'"' {
                    if bytes[i] == b'\\' {
                        i += 1;
                    } else if bytes[i] == b'\n' {
                        line += 1;
                    }
                    i += 1;
                }
                let word = String::from_utf8_lossy(&bytes[start..i.min(bytes.len())]).into_owned();
                let mut j = i + 1;
                while j < bytes.len() && bytes[j].is_ascii_whitespace() {
                    j += 1;
                }
                if j < bytes.len() && bytes[j] == b':' {
                    if depth == 1 && word == "drc_rules" {
                        rules_pending = true;
                    } else if depth == 2 && inside {
                        lines.insert(word, key_line);
                    }
                }
            }
            _ => {}
        }
        i += 1;
    }
    lines
}

// LAYERS

fn load_layers(path: &Path) -> Result<HashMap<String, (i16, i16)>> {
    let text =
        fs::read_to_string(path).map_err(|e| Error(format!("cannot read the layer table {}: {e}", path.display())))?;
    let mut layers: HashMap<String, (i16, i16, usize)> = HashMap::new();
    for (n, raw) in text.lines().enumerate() {
        let Some((name, rest)) = raw.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let rest = rest.trim();
        let Some(args) = ["get_polygons(", "polygons(", "labels(", "input("]
            .iter()
            .find_map(|call| rest.strip_prefix(call))
            .and_then(|args| args.strip_suffix(')'))
        else {
            continue;
        };
        let numbers: Vec<Option<i16>> = args.split(',').map(|a| a.trim().parse().ok()).collect();
        let [Some(layer), Some(datatype)] = numbers[..] else {
            continue;
        };
        if let Some(&(l, d, first)) = layers.get(name) {
            if (l, d) != (layer, datatype) {
                return Err(Error(format!(
                    "layer {name} is {l}/{d} at {}:{first} but {layer}/{datatype} at line {}",
                    path.display(),
                    n + 1
                )));
            }
            continue;
        }
        layers.insert(name.to_string(), (layer, datatype, n + 1));
    }
    if layers.is_empty() {
        return Err(Error(format!("no layer definitions in {}", path.display())));
    }
    Ok(layers.into_iter().map(|(name, (l, d, _))| (name, (l, d))).collect())
}

// DECKS

struct Hit {
    file: PathBuf,
    line: usize,
    template: bool,         // the name came from a #{...} in a loop
    key: Option<String>,    // for a template, the drc_rules key that feeds it
    typed: Option<Decimal>, // the value typed at the end of the message
    code: Option<Code>,     // the numbers of the extra deck's block
}

#[derive(Debug)]
struct CodeNumber {
    value: Decimal,
    area: bool, // written as um2
    line: usize,
}

// numbers of a block, or why they cannot be read
type Code = std::result::Result<Vec<CodeNumber>, String>;

struct Family {
    prefix: String, // "M" of "M#{met_no}.b"
    stem: String,   // "." of ".b", up to the first dot
    sigma: String,  // what stands for the number in the key, "n" of "Mn_b"
    values: BTreeSet<String>,
    file: PathBuf,
    line: usize,
}

impl Family {
    fn key_for(&self, name: &str) -> Option<String> {
        let rest = name.strip_prefix(&self.prefix)?;
        self.values.iter().find_map(|value| {
            let tail = rest.strip_prefix(value.as_str())?;
            if tail.starts_with(&self.stem) && tail.len() > self.stem.len() {
                Some(canon(&format!(
                    "{}{}{}",
                    underscore(&self.prefix),
                    self.sigma,
                    underscore(tail)
                )))
            } else {
                None
            }
        })
    }
}

struct Unexpanded {
    prefix: String,
    suffix: String,
    file: PathBuf,
    line: usize,
}

struct Deck {
    names: HashMap<String, Vec<Hit>>,
    families: Vec<Family>,
    unexpanded: Vec<Unexpanded>,
    files: usize,
}

impl Deck {
    fn load(path: &Path, main: bool) -> Result<Deck> {
        let mut sources = Vec::new();
        load_sources(path, 0, &mut sources)?;
        let mut deck = Deck {
            names: HashMap::new(),
            families: Vec::new(),
            unexpanded: Vec::new(),
            files: sources.len(),
        };
        let mut outputs = 0;
        for source in &sources {
            for call in source.output_calls() {
                outputs += 1;
                deck.add(source, call, main);
            }
        }
        if outputs == 0 {
            return Err(Error(format!(
                "no output() calls in {} or the files it includes",
                path.display()
            )));
        }
        Ok(deck)
    }

    fn add(&mut self, source: &Source, call: OutputCall, main: bool) {
        let literal_message = call.message.as_ref().and_then(|parts| match &parts[..] {
            [Part::Text(text)] => Some(text.clone()),
            [] => Some(String::new()),
            _ => None,
        });
        let typed = if main {
            None
        } else {
            literal_message.as_deref().and_then(typed_value)
        };
        let interpolations: Vec<&String> = call
            .name
            .iter()
            .filter_map(|p| if let Part::Code(code) = p { Some(code) } else { None })
            .collect();
        if interpolations.is_empty() {
            let name: String = call.name.iter().map(Part::text).collect();
            self.names.entry(name).or_default().push(Hit {
                file: source.path.clone(),
                line: call.line,
                template: false,
                key: None,
                typed,
                code: (!main).then(|| source.block_numbers(call.line)),
            });
            return;
        }

        // a name built in a loop, such as "M#{met_no}.b"
        let split = call.name.iter().position(|p| matches!(p, Part::Code(_))).unwrap_or(0);
        let prefix: String = call.name[..split].iter().map(Part::text).collect();
        let suffix: String = call.name[split + 1..].iter().map(Part::text).collect();
        let mut budget = FLOW_STEPS;
        let values = if interpolations.len() == 1 {
            source.eval(interpolations[0], call.line, &mut budget)
        } else {
            None
        };
        let Some(values) = values else {
            self.unexpanded.push(Unexpanded {
                prefix,
                suffix,
                file: source.path.clone(),
                line: call.line,
            });
            return;
        };
        let values: BTreeSet<String> = values.iter().map(Val::text).collect();

        let mut key = None;
        let mut sigma = None;
        if main {
            let mut roots: Vec<String> = call.receiver.iter().cloned().collect();
            for part in call.message.iter().flatten() {
                if let Part::Code(code) = part {
                    roots.extend(identifiers(code));
                }
            }
            let fits: BTreeSet<(String, String)> = source
                .feeding_keys(&roots, call.line)
                .into_iter()
                .filter_map(|k| key_fits(&prefix, &suffix, &k).map(|s| (k, s)))
                .collect();
            if fits.len() == 1 {
                let (k, s) = fits.into_iter().next().unwrap_or_default();
                key = Some(k);
                sigma = Some(s);
            }
        }
        for value in &values {
            self.names
                .entry(format!("{prefix}{value}{suffix}"))
                .or_default()
                .push(Hit {
                    file: source.path.clone(),
                    line: call.line,
                    template: true,
                    key: key.clone(),
                    typed: None,
                    code: (!main).then(|| Err("its name is built in a loop".to_string())),
                });
        }
        if let (Some(sigma), Some(dot)) = (sigma, suffix.find('.')) {
            self.families.push(Family {
                prefix,
                stem: suffix[..=dot].to_string(),
                sigma,
                values,
                file: source.path.clone(),
                line: call.line,
            });
        }
    }
}

// the number after the last "=" of a message, such as "... = 0.45"
fn typed_value(message: &str) -> Option<Decimal> {
    let (_, tail) = message.rsplit_once('=')?;
    let tail = tail.trim();
    let digits = tail.strip_prefix('-').unwrap_or(tail);
    if digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit() || c == '.') {
        return None;
    }
    Decimal::from_str_exact(tail).ok()
}

// Whether KEY reads as the template PREFIX#{..}SUFFIX with the dots as underscores and some
// letters or none in place of the number ("Mn_b" for "M#{met_no}.b", "MFil_c" for
// "M#{metalfiller_no}Fil.c"). Returns those letters.
fn key_fits(prefix: &str, suffix: &str, key: &str) -> Option<String> {
    let (head, tail) = (underscore(prefix), underscore(suffix));
    let target = canon(key);
    let bounds: Vec<usize> = key.char_indices().map(|(i, _)| i).chain([key.len()]).collect();
    for (a, &i) in bounds.iter().enumerate() {
        for &j in &bounds[a..] {
            let sigma = &key[i..j];
            if sigma.chars().all(|c| c.is_ascii_alphanumeric()) && canon(&format!("{head}{sigma}{tail}")) == target {
                return Some(sigma.to_string());
            }
        }
    }
    None
}

// underscores collapsed, so that "Seal_b_" + "" reads as "Seal_b"
fn canon(key: &str) -> String {
    key.split('_').filter(|s| !s.is_empty()).collect::<Vec<_>>().join("_")
}

// SOURCES

struct Source {
    path: PathBuf,
    code: Vec<String>, // lines with comments blanked
}

fn load_sources(path: &Path, depth: usize, sources: &mut Vec<Source>) -> Result<()> {
    if depth > INCLUDE_DEPTH {
        return Err(Error(format!(
            "includes nest deeper than {INCLUDE_DEPTH} at {}",
            path.display()
        )));
    }
    let text =
        fs::read_to_string(path).map_err(|e| Error(format!("cannot read the rule deck {}: {e}", path.display())))?;
    let code = blank_comments(&text).lines().map(str::to_string).collect();
    sources.push(Source {
        path: path.to_path_buf(),
        code,
    });
    let dir = path.parent().unwrap_or(Path::new("."));
    for (n, line) in text.lines().enumerate() {
        let Some(include) = line
            .trim_start()
            .strip_prefix('#')
            .map(str::trim_start)
            .and_then(|rest| rest.strip_prefix("%include"))
        else {
            continue;
        };
        let target = dir.join(include.trim());
        if !target.is_file() {
            return Err(Error(format!(
                "{}:{} includes {}, which does not exist",
                path.display(),
                n + 1,
                target.display()
            )));
        }
        load_sources(&target, depth + 1, sources)?;
    }
    Ok(())
}

// Replaces Ruby comments by spaces, keeping strings, interpolations and line breaks.
fn blank_comments(text: &str) -> String {
    enum Context {
        Code(usize), // open braces
        Quote(char),
    }
    let chars: Vec<char> = text.chars().collect();
    let mut out = String::with_capacity(text.len());
    let mut stack = vec![Context::Code(0)];
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let depth = stack.len();
        match stack.last_mut() {
            Some(Context::Quote(quote)) => {
                let quote = *quote;
                out.push(c);
                if c == '\\' && i + 1 < chars.len() {
                    out.push(chars[i + 1]);
                    i += 1;
                } else if c == quote {
                    stack.pop();
                } else if quote == '"' && c == '#' && chars.get(i + 1) == Some(&'{') {
                    out.push('{');
                    i += 1;
                    stack.push(Context::Code(1));
                }
            }
            Some(Context::Code(braces)) => {
                if c == '#' {
                    while i < chars.len() && chars[i] != '\n' {
                        out.push(' ');
                        i += 1;
                    }
                    continue;
                }
                out.push(c);
                match c {
                    '\'' | '"' => stack.push(Context::Quote(c)),
                    '{' => *braces += 1,
                    '}' if *braces > 0 => {
                        *braces -= 1;
                        if *braces == 0 && depth > 1 {
                            stack.pop();
                        }
                    }
                    _ => {}
                }
            }
            None => out.push(c),
        }
        i += 1;
    }
    out
}

#[derive(Debug, Clone)]
enum Part {
    Text(String),
    Code(String),
}

impl Part {
    fn text(&self) -> &str {
        match self {
            Part::Text(text) => text,
            Part::Code(_) => "",
        }
    }
}

struct OutputCall {
    line: usize,
    receiver: Option<String>,
    name: Vec<Part>,
    message: Option<Vec<Part>>,
}

#[derive(Debug, Clone, PartialEq)]
enum Val {
    Int(i64),
    Text(String),
}

impl Val {
    fn text(&self) -> String {
        match self {
            Val::Int(n) => n.to_string(),
            Val::Text(text) => text.clone(),
        }
    }
}

enum Definition {
    Assign {
        line: usize,
        value: String,
    },
    Param {
        line: usize,
        receiver: String,
        method: String,
        params: Vec<String>,
    },
}

impl Source {
    // calls of .output() whose first argument is a string literal
    fn output_calls(&self) -> Vec<OutputCall> {
        let text: Vec<char> = self.code.join("\n").chars().collect();
        let pattern: Vec<char> = ".output(".chars().collect();
        let mut calls = Vec::new();
        let mut line = 1;
        let mut i = 0;
        while i < text.len() {
            if text[i] == '\n' {
                line += 1;
            }
            if !text[i..].starts_with(&pattern) {
                i += 1;
                continue;
            }
            let mut start = i;
            while start > 0 && (text[start - 1].is_alphanumeric() || text[start - 1] == '_') {
                start -= 1;
            }
            let receiver: String = text[start..i].iter().collect();
            let mut j = skip_space(&text, i + pattern.len());
            if let Some((name, after)) = string_literal(&text, j) {
                j = skip_space(&text, after);
                let message = if text.get(j) == Some(&',') {
                    string_literal(&text, skip_space(&text, j + 1)).map(|(parts, _)| parts)
                } else {
                    None
                };
                let receiver = if receiver.is_empty() || receiver.chars().next().is_some_and(|c| c.is_ascii_digit()) {
                    None
                } else {
                    Some(receiver)
                };
                calls.push(OutputCall {
                    line,
                    receiver,
                    name,
                    message,
                });
            }
            i += pattern.len();
        }
        calls
    }

    // The drc_rules keys read by the assignments that feed ROOTS, followed back from LINE.
    fn feeding_keys(&self, roots: &[String], line: usize) -> BTreeSet<String> {
        let mut keys = BTreeSet::new();
        let mut seen = HashSet::new();
        let mut work: Vec<(String, usize)> = roots.iter().map(|r| (r.clone(), line)).collect();
        let mut steps = 0;
        while let Some((name, before)) = work.pop() {
            steps += 1;
            if steps > FLOW_STEPS {
                break;
            }
            if !seen.insert((name.clone(), before)) {
                continue;
            }
            let Some(Definition::Assign { line: at, value }) = self.definition(&name, before, false) else {
                continue;
            };
            keys.extend(rule_reads(&value));
            work.extend(identifiers(&value).into_iter().map(|id| (id, at)));
        }
        keys
    }

    // The nearest assignment of NAME above line BEFORE (1-based), or with PARAMS the nearest
    // block that takes NAME as a parameter, whichever comes first.
    fn definition(&self, name: &str, before: usize, params: bool) -> Option<Definition> {
        for index in (0..before.saturating_sub(1).min(self.code.len())).rev() {
            let code = &self.code[index];
            let trimmed = code.trim_start();
            if let Some(rest) = trimmed.strip_prefix(name) {
                let rest_trim = rest.trim_start();
                let boundary = !rest.starts_with(|c: char| c.is_alphanumeric() || c == '_');
                if boundary && rest_trim.starts_with('=') && !rest_trim[1..].starts_with(['=', '~', '>']) {
                    let column = code.len() - rest_trim.len() + 1;
                    return Some(Definition::Assign {
                        line: index + 1,
                        value: self.statement(index, column),
                    });
                }
            }
            if params {
                if let Some(definition) = block_params(code, name, index + 1) {
                    return Some(definition);
                }
            }
        }
        None
    }

    // text from COLUMN of line INDEX (0-based) to the end of its statement
    fn statement(&self, index: usize, column: usize) -> String {
        let mut text = self.code[index][column..].to_string();
        let mut next = index + 1;
        while balance(&text) > 0 && next < self.code.len() && next - index < STATEMENT_LINES {
            text.push('\n');
            text.push_str(&self.code[next]);
            next += 1;
        }
        text
    }

    // the values an interpolated expression takes at LINE
    fn eval(&self, expr: &str, line: usize, budget: &mut usize) -> Option<Vec<Val>> {
        if *budget == 0 {
            return None;
        }
        *budget -= 1;
        let e = expr.trim();
        if let Ok(n) = e.parse::<i64>() {
            return Some(vec![Val::Int(n)]);
        }
        if let Some(text) = plain_string(e) {
            return Some(vec![Val::Text(text)]);
        }
        if let Some(at) = top_level_operator(e) {
            let left = self.eval(&e[..at], line, budget)?;
            let right = self.eval(&e[at + 1..], line, budget)?;
            let plus = e[at..].starts_with('+');
            let mut out = Vec::new();
            for a in &left {
                for b in &right {
                    let v = match (a, b, plus) {
                        (Val::Int(x), Val::Int(y), true) => Val::Int(x + y),
                        (Val::Int(x), Val::Int(y), false) => Val::Int(x - y),
                        (Val::Text(x), Val::Text(y), true) => Val::Text(format!("{x}{y}")),
                        _ => return None,
                    };
                    if !out.contains(&v) {
                        out.push(v);
                    }
                    if out.len() > EXPANSION_LIMIT {
                        return None;
                    }
                }
            }
            return Some(out);
        }
        if let Some(inner) = e.strip_prefix('(').and_then(|r| r.strip_suffix(')')) {
            if balance(inner) == 0 {
                return self.eval(inner, line, budget);
            }
        }
        if e.ends_with(']') {
            if let Some(open) = index_bracket(e) {
                let list = self.eval_list(&e[..open], line, budget)?;
                let indices = self.eval(&e[open + 1..e.len() - 1], line, budget)?;
                let mut out = Vec::new();
                for index in indices {
                    let Val::Int(n) = index else { return None };
                    let item = list.get(usize::try_from(n).ok()?)?.clone()?;
                    if !out.contains(&item) {
                        out.push(item);
                    }
                }
                return Some(out);
            }
        }
        if is_identifier(e) {
            return match self.definition(e, line, true)? {
                Definition::Assign { line: at, value } => self.eval(&value, at, budget),
                Definition::Param {
                    line: at,
                    receiver,
                    method,
                    params,
                } => {
                    let mut items = &params[..];
                    if method == "each_with_index" && params.len() >= 2 {
                        items = &params[..params.len() - 1];
                        if params[params.len() - 1] == e {
                            let length = self.eval_list(&receiver, at, budget)?.len();
                            return Some((0..length as i64).map(Val::Int).collect());
                        }
                    }
                    let names: Vec<String> = match items {
                        [single] if single.starts_with('(') => split_top_level(single.trim_matches(['(', ')']))
                            .iter()
                            .map(|n| n.trim().to_string())
                            .collect(),
                        _ => items.to_vec(),
                    };
                    let position = names.iter().position(|n| n == e)?;
                    let source = if names.len() == 1 {
                        receiver
                    } else {
                        zip_parts(&receiver)?.get(position)?.clone()
                    };
                    self.eval_list(&source, at, budget)?.into_iter().collect()
                }
            };
        }
        None
    }

    // an array, with None for items that cannot be read
    fn eval_list(&self, expr: &str, line: usize, budget: &mut usize) -> Option<Vec<Option<Val>>> {
        if *budget == 0 {
            return None;
        }
        *budget -= 1;
        let e = expr.trim();
        if let Some(words) = e
            .strip_prefix("%w[")
            .and_then(|r| r.strip_suffix(']'))
            .or_else(|| e.strip_prefix("%w(").and_then(|r| r.strip_suffix(')')))
        {
            return Some(
                words
                    .split_whitespace()
                    .map(|w| Some(Val::Text(w.to_string())))
                    .collect(),
            );
        }
        if let Some(items) = e.strip_prefix('[').and_then(|r| r.strip_suffix(']')) {
            if balance(items) == 0 {
                let items = split_top_level(items);
                let mut out = Vec::new();
                for item in items.iter().filter(|item| !item.trim().is_empty()) {
                    let value = self.eval(item, line, budget);
                    out.push(match value.as_deref() {
                        Some([single]) => Some(single.clone()),
                        _ => None,
                    });
                }
                return Some(out);
            }
        }
        if let Some(range) = e.strip_prefix('(').and_then(|r| r.strip_suffix(')')) {
            let (from, to, inclusive) = match range.split_once("...") {
                Some((a, b)) => (a, b, false),
                None => {
                    let (a, b) = range.split_once("..")?;
                    (a, b, true)
                }
            };
            let first = self.eval(from, line, budget)?;
            let last = self.eval(to, line, budget)?;
            let ([Val::Int(a)], [Val::Int(b)]) = (&first[..], &last[..]) else {
                return None;
            };
            let end = if inclusive { *b } else { *b - 1 };
            if end - *a > EXPANSION_LIMIT as i64 {
                return None;
            }
            return Some((*a..=end).map(|n| Some(Val::Int(n))).collect());
        }
        if let Some(at) = e.find(".zip(") {
            let length = self.eval_list(&e[..at], line, budget)?.len();
            return Some(vec![None; length]);
        }
        if is_identifier(e) {
            if let Definition::Assign { line: at, value } = self.definition(e, line, false)? {
                return self.eval_list(&value, at, budget);
            }
        }
        None
    }
}

// "RECEIVER.each_with_index do |a, b|" or "RECEIVER.each { |a| ... }" naming NAME
fn block_params(code: &str, name: &str, line: usize) -> Option<Definition> {
    for method in ["each_with_index", "each"] {
        let marker = format!(".{method}");
        let Some(at) = code.find(&marker) else { continue };
        let rest = code[at + marker.len()..].trim_start();
        let rest = rest.strip_prefix("do").or_else(|| rest.strip_prefix('{'))?.trim_start();
        let inner = rest.strip_prefix('|')?;
        let close = inner.find('|')?;
        let params: Vec<String> = split_top_level(&inner[..close])
            .iter()
            .map(|p| p.trim().to_string())
            .collect();
        if !params.iter().any(|p| p == name) {
            return None;
        }
        let receiver = code[..at].trim().to_string();
        return Some(Definition::Param {
            line,
            receiver,
            method: method.to_string(),
            params,
        });
    }
    None
}

// "a.zip(b, c)" as ["a", "b", "c"]
fn zip_parts(receiver: &str) -> Option<Vec<String>> {
    let at = receiver.find(".zip(")?;
    let args = receiver[at + ".zip(".len()..].trim_end().strip_suffix(')')?;
    let mut parts = vec![receiver[..at].trim().to_string()];
    parts.extend(split_top_level(args).iter().map(|a| a.trim().to_string()));
    Some(parts)
}

// CODE NUMBERS

impl Source {
    // The numbers of the `-> do ... end.()` block around the output() at LINE, or why they cannot
    // be read. A block that only names a layer set (Activ_Act_d.dup) is read from the assignment
    // of that set, followed up to FOLLOW_LIMIT times.
    fn block_numbers(&self, line: usize) -> Code {
        let (open, close) = self.block(line)?;
        let mut text = self.code[open + 1..close].join("\n");
        let mut first = open + 2;
        for _ in 0..=FOLLOW_LIMIT {
            let Some(set) = named_set(&text) else {
                return numbers(&text, first);
            };
            match self.definition(set, first, false) {
                Some(Definition::Assign { line, value }) => {
                    text = value;
                    first = line;
                }
                _ => return Err(format!("{set} is not assigned above line {first}")),
            }
        }
        Err(format!(
            "more than {FOLLOW_LIMIT} assignments pass one layer set on to the next"
        ))
    }

    // the lines (0-based) of the `-> do` that opens the block around LINE and of its `end.()`
    fn block(&self, line: usize) -> std::result::Result<(usize, usize), String> {
        let starts = |index: usize, word: &str| self.code[index].trim_start().starts_with(word);
        let mut close = line.saturating_sub(1).min(self.code.len().saturating_sub(1));
        while !starts(close, "end.()") {
            close += 1;
            if close == self.code.len() || starts(close, "->") {
                return Err(format!("no end.() below line {line} closes a -> do block"));
            }
        }
        let mut open = close;
        loop {
            if open == 0 {
                return Err(format!("no -> do above line {line} opens its block"));
            }
            open -= 1;
            if starts(open, "->") {
                break;
            }
            if starts(open, "end") {
                return Err(format!("line {} ends another block before line {line}", open + 1));
            }
        }
        if !self.code[open].trim_end().ends_with("do") {
            return Err(format!(
                "the block that opens at line {} holds code after its ->",
                open + 1
            ));
        }
        Ok((open, close))
    }
}

// the layer set named by a block or assignment that holds nothing else, as in "Activ_Act_d.dup"
fn named_set(text: &str) -> Option<&str> {
    let text = text.trim();
    let name = text.strip_suffix(".dup").unwrap_or(text);
    let first = name.chars().next()?;
    let plain = name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    (plain && (first.is_ascii_alphabetic() || first == '_')).then_some(name)
}

// Numbers written as 0.62.um or 0.122.um2 outside strings, in TEXT that starts at line FIRST.
// Angles in degrees (max_angle: 180) are passed over. Any other number, or a unit on anything
// but a plain number, makes the text unreadable, because it could be the value that the block
// checks.
fn numbers(text: &str, first: usize) -> Code {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut line = first;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\'' || c == '"' {
            let end = string_literal(&chars, i).map_or(chars.len(), |(_, end)| end);
            line += chars[i..end].iter().filter(|&&c| c == '\n').count();
            i = end;
            continue;
        }
        if c.is_alphabetic() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            let word: String = chars[start..i].iter().collect();
            if start > 0 && chars[start - 1] == '.' && ["um", "um2", "micron", "micron2"].contains(&word.as_str()) {
                return Err(format!(
                    "line {line} puts .{word} on something other than a plain number"
                ));
            }
            continue;
        }
        if !c.is_ascii_digit() {
            if c == '\n' {
                line += 1;
            }
            i += 1;
            continue;
        }

        // a number literal and its unit
        let start = i;
        let digits = |mut i: usize| {
            while i < chars.len() && chars[i].is_ascii_digit() {
                i += 1;
            }
            i
        };
        i = digits(i);
        if chars.get(i) == Some(&'.') && chars.get(i + 1).is_some_and(char::is_ascii_digit) {
            i = digits(i + 1);
        }
        let literal: String = chars[start..i].iter().collect();
        let unit_end = if chars.get(i) == Some(&'.') {
            let mut j = i + 1;
            while j < chars.len() && (chars[j].is_alphanumeric() || chars[j] == '_') {
                j += 1;
            }
            j
        } else {
            i
        };
        let unit: String = chars[(i + 1).min(unit_end)..unit_end].iter().collect();
        let previous = chars[..start].iter().rposition(|c| !c.is_whitespace());
        let before = previous.map(|p| chars[p]);
        let operand = previous.and_then(|p| chars[..p].iter().rev().find(|c| !c.is_whitespace()));
        let after = chars[unit_end..].iter().find(|c| !c.is_whitespace()).copied();
        let area = match unit.as_str() {
            "um" => false,
            "um2" => true,
            "" if angle_keyword(&chars[..start]) => {
                i = unit_end;
                continue;
            }
            "" => return Err(format!("line {line} has the number {literal} without .um or .um2")),
            _ => return Err(format!("line {line} has {literal}.{unit}, which is not read")),
        };
        let negative = before == Some('-') && operand.is_none_or(|c| "(,[=<>:".contains(*c));
        let operator = |c: Option<char>| c.is_some_and(|c| "+-*/%.".contains(c));
        if (operator(before) && !negative) || operator(after) {
            return Err(format!("line {line} computes with {literal}.{unit}"));
        }
        let Ok(mut value) = Decimal::from_str_exact(&literal) else {
            return Err(format!(
                "line {line} has the number {literal}, which cannot be held exactly"
            ));
        };
        value.set_sign_negative(negative);
        out.push(CodeNumber { value, area, line });
        i = unit_end;
    }
    Ok(out)
}

// whether TEXT ends in "min_angle:" or "max_angle:" and spaces
fn angle_keyword(text: &[char]) -> bool {
    let text: String = text.iter().collect();
    let text = text.trim_end();
    ["min_angle:", "max_angle:"].iter().any(|keyword| {
        text.strip_suffix(keyword)
            .is_some_and(|rest| !rest.ends_with(|c: char| c.is_alphanumeric() || c == '_'))
    })
}

fn skip_space(text: &[char], mut i: usize) -> usize {
    while i < text.len() && text[i].is_whitespace() {
        i += 1;
    }
    i
}

// a Ruby string literal at I, split into text and #{...} code
fn string_literal(text: &[char], i: usize) -> Option<(Vec<Part>, usize)> {
    let quote = *text.get(i)?;
    if quote != '\'' && quote != '"' {
        return None;
    }
    let mut parts = Vec::new();
    let mut current = String::new();
    let mut j = i + 1;
    while j < text.len() {
        let c = text[j];
        if c == quote {
            if !current.is_empty() {
                parts.push(Part::Text(current));
            }
            return Some((parts, j + 1));
        }
        if c == '\\' && j + 1 < text.len() {
            let next = text[j + 1];
            match (quote, next) {
                ('"', 'n') => current.push('\n'),
                ('"', 't') => current.push('\t'),
                ('\'', '\\') | ('\'', '\'') | ('"', _) => current.push(next),
                _ => {
                    current.push('\\');
                    current.push(next);
                }
            }
            j += 2;
            continue;
        }
        if quote == '"' && c == '#' && text.get(j + 1) == Some(&'{') {
            let mut depth = 1;
            let mut k = j + 2;
            while k < text.len() && depth > 0 {
                match text[k] {
                    '{' => depth += 1,
                    '}' => depth -= 1,
                    _ => {}
                }
                k += 1;
            }
            if depth > 0 {
                return None;
            }
            if !current.is_empty() {
                parts.push(Part::Text(std::mem::take(&mut current)));
            }
            parts.push(Part::Code(text[j + 2..k - 1].iter().collect()));
            j = k;
            continue;
        }
        current.push(c);
        j += 1;
    }
    None
}

fn plain_string(e: &str) -> Option<String> {
    let chars: Vec<char> = e.chars().collect();
    match string_literal(&chars, 0)? {
        (parts, end) if end == chars.len() && parts.iter().all(|p| matches!(p, Part::Text(_))) => {
            Some(parts.iter().map(Part::text).collect())
        }
        _ => None,
    }
}

fn is_identifier(e: &str) -> bool {
    e.starts_with(|c: char| c.is_ascii_lowercase() || c == '_')
        && e.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

// identifiers outside strings that are not method names
fn identifiers(code: &str) -> Vec<String> {
    let chars: Vec<char> = code.chars().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\'' || c == '"' {
            i = string_literal(&chars, i).map_or(chars.len(), |(_, end)| end);
            continue;
        }
        if c.is_ascii_alphabetic() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            let before = if start > 0 { chars[start - 1] } else { ' ' };
            let word: String = chars[start..i].iter().collect();
            if !matches!(before, '.' | ':' | '$' | '@')
                && word.starts_with(|c: char| c.is_ascii_lowercase() || c == '_')
            {
                out.push(word);
            }
            continue;
        }
        i += 1;
    }
    out
}

// keys of drc_rules['KEY'] in CODE
fn rule_reads(code: &str) -> Vec<String> {
    let mut keys = Vec::new();
    let mut rest = code;
    while let Some(at) = rest.find("drc_rules[") {
        rest = &rest[at + "drc_rules[".len()..];
        let chars: Vec<char> = rest.trim_start().chars().collect();
        if let Some((parts, _)) = string_literal(&chars, 0) {
            if let [Part::Text(key)] = &parts[..] {
                keys.push(key.clone());
            }
        }
    }
    keys
}

// open minus closed brackets outside strings
fn balance(code: &str) -> i64 {
    let chars: Vec<char> = code.chars().collect();
    let mut depth = 0;
    let mut i = 0;
    while i < chars.len() {
        match chars[i] {
            '\'' | '"' => {
                i = string_literal(&chars, i).map_or(chars.len(), |(_, end)| end);
                continue;
            }
            '(' | '[' | '{' => depth += 1,
            ')' | ']' | '}' => depth -= 1,
            _ => {}
        }
        i += 1;
    }
    depth
}

// the last + or - at bracket depth zero, past the first character
fn top_level_operator(e: &str) -> Option<usize> {
    let chars: Vec<(usize, char)> = e.char_indices().collect();
    let mut depth = 0;
    let mut found = None;
    let mut k = 0;
    while k < chars.len() {
        let (at, c) = chars[k];
        match c {
            '\'' | '"' => {
                let plain: Vec<char> = chars.iter().map(|&(_, c)| c).collect();
                k = string_literal(&plain, k).map_or(chars.len(), |(_, end)| end);
                continue;
            }
            '(' | '[' | '{' => depth += 1,
            ')' | ']' | '}' => depth -= 1,
            '+' | '-' if depth == 0 && k > 0 => found = Some(at),
            _ => {}
        }
        k += 1;
    }
    found
}

// the "[" that opens a trailing index, as in "names[index]"
fn index_bracket(e: &str) -> Option<usize> {
    let mut depth = 0;
    for (at, c) in e.char_indices().rev() {
        match c {
            ']' => depth += 1,
            '[' => {
                depth -= 1;
                if depth == 0 {
                    return if at > 0 && is_identifier(e[..at].trim()) {
                        Some(at)
                    } else {
                        None
                    };
                }
            }
            _ => {}
        }
    }
    None
}

fn split_top_level(text: &str) -> Vec<String> {
    let chars: Vec<char> = text.chars().collect();
    let mut parts = Vec::new();
    let mut current = String::new();
    let mut depth = 0;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\'' || c == '"' {
            let end = string_literal(&chars, i).map_or(chars.len(), |(_, end)| end);
            current.extend(&chars[i..end]);
            i = end;
            continue;
        }
        match c {
            '(' | '[' | '{' => depth += 1,
            ')' | ']' | '}' => depth -= 1,
            ',' if depth == 0 => {
                parts.push(std::mem::take(&mut current));
                i += 1;
                continue;
            }
            _ => {}
        }
        current.push(c);
        i += 1;
    }
    parts.push(current);
    parts
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn key_fits_loop_names() {
        assert_eq!(key_fits("M", ".b", "Mn_b").as_deref(), Some("n"));
        assert_eq!(key_fits("M", "Fil.c", "MFil_c").as_deref(), Some(""));
        assert_eq!(key_fits("Seal.b_", "", "Seal_b").as_deref(), Some(""));
        assert_eq!(key_fits("M", ".e", "Mn_e_w"), None);
        assert_eq!(key_fits("M", ".b", "M1_a"), None);
    }

    #[test]
    fn typed_values() {
        let decimal = |text: &str| Decimal::from_str_exact(text).ok();
        assert_eq!(typed_value("Min. GatPoly width = 0.45"), decimal("0.45"));
        assert_eq!(typed_value("Min. Metal1 area (µm²) = 0.09"), decimal("0.09"));
        assert_eq!(typed_value("Max. space = 20.00"), decimal("20"));
        assert_eq!(typed_value("Cont must be covered with Metal1"), None);
        assert_eq!(typed_value("a = b"), None);
    }

    #[test]
    fn comments_blanked_but_not_interpolations() {
        let code = blank_comments("x = \"M#{n}.b\" # note\n# whole line\ny = 'a#b'\n");
        assert_eq!(
            code.lines().collect::<Vec<_>>(),
            ["x = \"M#{n}.b\"       ", "            ", "y = 'a#b'"]
        );
    }

    #[test]
    fn string_literals() {
        let text: Vec<char> = "\"M#{met_no}.b\", 'x'".chars().collect();
        let (parts, end) = string_literal(&text, 0).unwrap();
        assert_eq!(end, 14);
        assert_eq!(parts.len(), 3);
        assert_eq!(parts[0].text(), "M");
        assert!(matches!(&parts[1], Part::Code(c) if c == "met_no"));
        assert_eq!(parts[2].text(), ".b");
    }

    #[test]
    fn json_key_lines() {
        let text = "{\n \"other\": {\"grid\": 1},\n \"drc_rules\": {\n  \"grid\": 0.005,\n  \"M1_b\": 0.18\n }\n}\n";
        let lines = rule_key_lines(text);
        assert_eq!(lines.get("grid"), Some(&4));
        assert_eq!(lines.get("M1_b"), Some(&5));
        assert_eq!(lines.get("other"), None);
    }

    #[test]
    fn json_key_lines_pass_over_string_values() {
        let text = "{\n \"drc_rules\": {\n  \"M1_b\": 0.18,\n  \"note\": \"M1_b\"\n }\n}\n";
        let lines = rule_key_lines(text);
        assert_eq!(lines.get("M1_b"), Some(&3));
        assert_eq!(lines.len(), 2);
    }

    #[test]
    fn json_key_lines_of_a_text_that_ends_after_a_string() {
        assert!(rule_key_lines("{\"drc_rules\": {\"grid\"").is_empty());
    }

    #[test]
    fn code_numbers() {
        let read = |text: &str| -> Vec<(String, bool, usize)> {
            numbers(text, 10)
                .unwrap()
                .iter()
                .map(|n| (n.value.to_string(), n.area, n.line))
                .collect()
        };
        assert_eq!(
            read("x = -0.1.um\n  a.sized(6.um, \"0.5.um\")\n  [[\"<\", 0.122.um2]]"),
            [
                ("-0.1".to_string(), false, 10),
                ("6".to_string(), false, 11),
                ("0.122".to_string(), true, 12)
            ]
        );
        assert!(read("metal1_drw.ext_not(M1_Nsram)").is_empty());
        assert_eq!(read("a(\"two\nlines\",\n 0.5.um)"), [("0.5".to_string(), false, 12)]);
        assert!(numbers("0.1.um**2", 1).unwrap_err().contains("computes with 0.1.um"));
        assert!(numbers("0.62.um.round", 1)
            .unwrap_err()
            .contains("computes with 0.62.um"));
        assert!(numbers("a -0.1.um", 1).unwrap_err().contains("computes with 0.1.um"));
        assert!(numbers("1e-3.um", 1).unwrap_err().contains("number 1 without"));
    }

    #[test]
    fn named_sets() {
        assert_eq!(named_set("\n    Activ_Act_d.dup\n"), Some("Activ_Act_d"));
        assert_eq!(named_set("NWell_1"), Some("NWell_1"));
        assert_eq!(named_set("NWell.ext_width(0.62.um)"), None);
        assert_eq!(named_set("1_set"), None);
        assert_eq!(named_set(""), None);
    }

    #[test]
    fn loop_range() {
        let source = Source {
            path: PathBuf::from("deck.drc"),
            code: [
                "  mets_lay = [metal2_drw, metal3_drw,",
                "              metal4_drw, metal5_drw]",
                "  metal_start_index = 2",
                "  mets_lay.each_with_index do |met_lay, index|",
                "    met_no = index + metal_start_index",
                "    names = %w[a b]",
                "    names.each do |letter|",
                "      x.output(\"M#{met_no}.#{letter}\", 'm')",
            ]
            .iter()
            .map(|s| s.to_string())
            .collect(),
        };
        let mut budget = FLOW_STEPS;
        let values: Vec<String> = source
            .eval("met_no", 8, &mut budget)
            .unwrap()
            .iter()
            .map(Val::text)
            .collect();
        assert_eq!(values, ["2", "3", "4", "5"]);
        let letters: Vec<String> = source
            .eval("letter", 8, &mut budget)
            .unwrap()
            .iter()
            .map(Val::text)
            .collect();
        assert_eq!(letters, ["a", "b"]);
    }
}
