use crate::design_rules::DesignRules;
use crate::error::{Error, Result};
use crate::kit::{other_oxide, rail, Model, VDD, VSS};
use crate::limits::{DeviceLimits, MosLimits};
use crate::template::Template;
use crate::units::{micrometres, parse_nm};
use std::collections::{HashMap, HashSet};
use std::path::Path;

const MOS_PARAMETERS: [&str; 4] = ["w", "l", "ng", "m"];
const GDS_RANGE_NM: i64 = i32::MAX as i64; // GDS coordinates are 32-bit database units of 1 nm
const TAP_PARAMETERS: [&str; 2] = ["w", "l"];

/// A port's direction as a `*.PININFO` line gives it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,  // I
    Output, // O
    Inout,  // B
    Power,  // P, the VDD rail only
    Ground, // G, the VSS rail only
}

impl Direction {
    pub fn letter(self) -> char {
        match self {
            Direction::Input => 'I',
            Direction::Output => 'O',
            Direction::Inout => 'B',
            Direction::Power => 'P',
            Direction::Ground => 'G',
        }
    }

    fn from_letter(text: &str) -> Option<Direction> {
        match text {
            "I" => Some(Direction::Input),
            "O" => Some(Direction::Output),
            "B" => Some(Direction::Inout),
            "P" => Some(Direction::Power),
            "G" => Some(Direction::Ground),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: Model,
    pub nets: Vec<String>, // d g s b for a MOS device, tie and well for a tap
    pub w_nm: i64,         // total width over all fingers; a tap's w
    pub l_nm: i64,
    pub ng: u32,
    pub m: u32,
    pub line: usize,
}

impl Device {
    /// The name without the X that makes a subcircuit call in ngspice (XM1 and M1 are both M1).
    pub fn instance(&self) -> &str {
        instance_name(&self.name)
    }

    /// Width of one finger, when the fingers come out whole in nanometres.
    pub fn finger_w_nm(&self) -> Option<i64> {
        let ng = i64::from(self.ng);
        (self.w_nm % ng == 0).then(|| self.w_nm / ng)
    }

    /// (terminal, net) pairs in netlist order.
    pub fn terminals(&self) -> impl Iterator<Item = (&'static str, &str)> {
        self.model
            .terminals()
            .iter()
            .copied()
            .zip(self.nets.iter().map(String::as_str))
    }

    pub fn net(&self, terminal: &str) -> Option<&str> {
        self.terminals().find(|(name, _)| *name == terminal).map(|(_, net)| net)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Terminal<'a> {
    pub device: &'a Device,
    pub terminal: &'static str,
    pub net: &'a str,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub directions: Vec<Direction>, // one for each port, from the *.PININFO line
    pub devices: Vec<Device>,
    pub file: String,        // as given to the reader, for messages
    pub line: usize,         // the .subckt line
    pub pininfo_line: usize, // the *.PININFO line
}

impl Netlist {
    pub fn parse_file(path: &Path) -> Result<Netlist> {
        let file = path.display().to_string();
        let bytes = std::fs::read(path).map_err(|e| Error(format!("{file}: cannot read the netlist: {e}")))?;
        let text = String::from_utf8(bytes).map_err(|e| {
            let good = &e.as_bytes()[..e.utf8_error().valid_up_to()];
            let line = good.iter().filter(|&&b| b == b'\n').count() + 1;
            Error(format!("{file}:{line}: the netlist is not UTF-8 text"))
        })?;
        Netlist::parse_str(&text, &file)
    }

    pub fn parse_str(text: &str, file: &str) -> Result<Netlist> {
        Reader::new(file).read(text)
    }

    /// Ports in their order, then internal nets in order of first use.
    pub fn nets(&self) -> Vec<&str> {
        let mut nets: Vec<&str> = self.ports.iter().map(String::as_str).collect();
        nets.extend(self.internal_nets());
        nets
    }

    /// Nets that are not ports, in order of first use.
    pub fn internal_nets(&self) -> Vec<&str> {
        let mut seen: HashSet<&str> = self.ports.iter().map(String::as_str).collect();
        let mut nets = Vec::new();
        for device in &self.devices {
            for net in &device.nets {
                if seen.insert(net) {
                    nets.push(net.as_str());
                }
            }
        }
        nets
    }

    /// The ports VDD and VSS.
    pub fn power(&self) -> Result<(&str, &str)> {
        for rail in [VDD, VSS] {
            if !self.ports.iter().any(|port| port == rail) {
                crate::fail!("{}:{}: cell {} has no port {rail}", self.file, self.line, self.name);
            }
        }
        Ok((VDD, VSS))
    }

    pub fn direction(&self, port: &str) -> Option<Direction> {
        let index = self.ports.iter().position(|name| name == port)?;
        self.directions.get(index).copied()
    }

    pub fn is_power(&self, net: &str) -> bool {
        (net == VDD || net == VSS) && self.ports.iter().any(|port| port == net)
    }

    /// Ports other than VDD and VSS, in their order.
    pub fn signal_ports(&self) -> Vec<&str> {
        self.ports
            .iter()
            .map(String::as_str)
            .filter(|port| !self.is_power(port))
            .collect()
    }

    /// Every device's terminals, in device and terminal order.
    pub fn terminals(&self) -> Vec<Terminal<'_>> {
        self.devices
            .iter()
            .flat_map(|device| {
                device
                    .terminals()
                    .map(move |(terminal, net)| Terminal { device, terminal, net })
            })
            .collect()
    }

    /// Checks that every size, and every MOS finger width, lies on the grid, and that a gate's
    /// length and a tie's width are even counts of grid steps, because the layout centres gates
    /// and ties on their columns.
    pub fn check_grid(&self, grid_nm: i64) -> Result<()> {
        if grid_nm <= 0 {
            crate::fail!("{}: grid of {grid_nm} nm is not positive", self.file);
        }
        for device in &self.devices {
            let mut sizes = vec![("w", device.w_nm), ("l", device.l_nm)];
            if device.model.is_mos() {
                if let Some(finger) = device.finger_w_nm() {
                    sizes.push(("w/ng", finger));
                } else {
                    crate::fail!(
                        "{}:{}: {}: w/ng = {} nm / {} is not a whole number of nm",
                        self.file,
                        device.line,
                        device.name,
                        device.w_nm,
                        device.ng
                    );
                }
            }
            for (what, size) in sizes {
                if size % grid_nm != 0 {
                    crate::fail!(
                        "{}:{}: {}: {what} = {size} nm is not on the {grid_nm} nm grid",
                        self.file,
                        device.line,
                        device.name
                    );
                }
            }
            let (what, centred) = if device.model.is_mos() {
                ("l", device.l_nm)
            } else {
                ("w", device.w_nm)
            };
            if centred % (2 * grid_nm) != 0 {
                crate::fail!(
                    "{}:{}: {}: {what} = {centred} nm is an odd count of {grid_nm} nm grid steps, so its half, \
                     drawn each side of the column centre, is off the grid",
                    self.file,
                    device.line,
                    device.name
                );
            }
        }
        Ok(())
    }

    /// Checks every MOS device as written against the kit's limits: its length, its total and
    /// finger width, and its finger count.
    pub fn check_limits(&self, limits: &DeviceLimits) -> Result<()> {
        for device in &self.devices {
            let Some(limit) = limits.of(device.model) else { continue };
            let at = format!("{}:{}: {}", self.file, device.line, device.name);
            let model = device.model.name();
            let (w, l, ng) = (device.w_nm, device.l_nm, i64::from(device.ng));
            if l < limit.min_l.value {
                crate::fail!(
                    "{at}: l = {} is below the minimum length {} of {model} ({})",
                    micrometres(l),
                    micrometres(limit.min_l.value),
                    limit.min_l.source
                );
            }
            if l > limit.max_l.value {
                crate::fail!(
                    "{at}: l = {} is above the maximum length {} of {model} ({})",
                    micrometres(l),
                    micrometres(limit.max_l.value),
                    limit.max_l.source
                );
            }
            if w < limit.min_w.value {
                crate::fail!(
                    "{at}: w = {} is below the minimum width {} of {model} ({})",
                    micrometres(w),
                    micrometres(limit.min_w.value),
                    limit.min_w.source
                );
            }
            check_fingers(&at, device, limit, model)?;
            if w < limit.min_w.value * ng {
                crate::fail!(
                    "{at}: w/ng = {} / {ng} is below the minimum finger width {} of {model} ({})",
                    micrometres(w),
                    micrometres(limit.min_w.value),
                    limit.min_w.source
                );
            }
        }
        Ok(())
    }

    /// Checks the fingers of every folded MOS device against the kit's limits.
    pub fn check_folded(&self, limits: &DeviceLimits) -> Result<()> {
        for device in &self.devices {
            let Some(limit) = limits.of(device.model) else { continue };
            let at = format!("{}:{}: {}", self.file, device.line, device.name);
            let model = device.model.name();
            let (w, ng) = (device.w_nm, i64::from(device.ng));
            if ng > limit.max_ng.value {
                crate::fail!(
                    "{at}: w = {} folds into {ng} fingers to fit the strip, above the limit of {} fingers of {model} ({})",
                    micrometres(w),
                    limit.max_ng.value,
                    limit.max_ng.source
                );
            }
            check_fingers(&at, device, limit, model)?;
            if w > limit.max_w.value.saturating_mul(ng) {
                crate::fail!(
                    "{at}: w/ng = {} / {ng} after folding is above the maximum finger width {} of {model} ({})",
                    micrometres(w),
                    micrometres(limit.max_w.value),
                    limit.max_w.source
                );
            }
            if w < limit.min_w.value.saturating_mul(ng) {
                crate::fail!(
                    "{at}: w/ng = {} / {ng} after folding is below the minimum finger width {} of {model} ({})",
                    micrometres(w),
                    micrometres(limit.min_w.value),
                    limit.min_w.source
                );
            }
        }
        Ok(())
    }

    /// Checks every tie's size: each side holds a contact and its enclosure (Cnt.a + 2 Cnt.c),
    /// w x l reaches Act.d, and l fits the template's tie zone.
    pub fn check_ties(&self, rules: &DesignRules, template: &Template) -> Result<()> {
        let least = rules.cnt_a + 2 * rules.cnt_c;
        for device in self.devices.iter().filter(|device| !device.model.is_mos()) {
            let at = format!("{}:{}: {}", self.file, device.line, device.name);
            for (what, size) in [("w", device.w_nm), ("l", device.l_nm)] {
                if size < least {
                    crate::fail!(
                        "{at}: {what} = {} is below {}, a contact and its enclosure (Cnt.a + 2 Cnt.c)",
                        micrometres(size),
                        micrometres(least)
                    );
                }
            }
            if device.w_nm * device.l_nm < rules.act_d {
                crate::fail!(
                    "{at}: w x l = {} x {} is below Act.d ({} um2), and a tie is drawn at its own size",
                    micrometres(device.w_nm),
                    micrometres(device.l_nm),
                    rules.act_d as f64 / 1e6
                );
            }
            let (zone, key) = if device.model == Model::Ntap {
                (template.ntap_active, "taps.ntap_active")
            } else {
                (template.ptap_active, "taps.ptap_active")
            };
            if device.l_nm > zone.height() {
                crate::fail!(
                    "{at}: l = {} is above {}, the height of the template's tie zone ({key})",
                    micrometres(device.l_nm),
                    micrometres(zone.height())
                );
            }
        }
        Ok(())
    }

    /// Splits every MOS device whose finger is wider than its strip into equal fingers on the
    /// grid that fit the strip, keeping the total width. The count is the fewest that fit, or the
    /// next larger one that splits, up to FOLD_EXTRA_FINGERS more.
    ///
    /// A width that no count in that range splits fails, naming the nearest widths that do
    /// and the finger count of each.
    pub fn fold(&mut self, max_finger_w_n_nm: i64, max_finger_w_p_nm: i64, grid_nm: i64) -> Result<()> {
        if grid_nm <= 0 {
            crate::fail!("{}: grid of {grid_nm} nm is not positive", self.file);
        }
        for device in self.devices.iter_mut().filter(|device| device.model.is_mos()) {
            let max_finger = if device.model == Model::HvNmos {
                max_finger_w_n_nm
            } else {
                max_finger_w_p_nm
            };
            let w = device.w_nm;
            if w <= max_finger.saturating_mul(i64::from(device.ng)) {
                continue;
            }
            let at = format!("{}:{}: {}", self.file, device.line, device.name);
            if w % grid_nm != 0 {
                crate::fail!("{at}: cannot fold w = {w} nm, which is not on the {grid_nm} nm grid");
            }
            if max_finger < grid_nm {
                crate::fail!(
                    "{at}: cannot fold w = {w} nm into fingers of at most {max_finger} nm on the {grid_nm} nm grid"
                );
            }
            let too_many = || Error(format!("{at}: folding w = {w} nm needs too many fingers"));
            let count = match fold_count(w, max_finger, grid_nm).ok_or_else(too_many)? {
                Ok(count) => count,
                Err(fewest) => {
                    let nearest: Vec<String> = [
                        nearest_fold(w, max_finger, grid_nm, -1),
                        nearest_fold(w, max_finger, grid_nm, 1),
                    ]
                    .into_iter()
                    .flatten()
                    .map(|(width, count)| format!("{} with ng = {count}", micrometres(width)))
                    .collect();
                    let nearest = if nearest.is_empty() {
                        "none near it".to_string()
                    } else {
                        nearest.join(" and ")
                    };
                    crate::fail!(
                        "{at}: w = {} does not split into {fewest} to {} equal fingers on the {grid_nm} nm grid, \
                         from the fewest that fit the {} strip (nearest widths that split: {})",
                        micrometres(w),
                        fewest + FOLD_EXTRA_FINGERS,
                        micrometres(max_finger),
                        nearest
                    );
                }
            };
            device.ng = u32::try_from(count).map_err(|_| too_many())?;
        }
        Ok(())
    }
}

/// Fingers beyond the fewest that fit the strip that folding may take to split a width equally.
pub const FOLD_EXTRA_FINGERS: i64 = 3;

/// The finger count that folding gives a width of w: Ok with the first count from the fewest
/// that fit up to FOLD_EXTRA_FINGERS more that splits w equally on the grid, Err with the
/// fewest when none does. None when the counts overflow.
fn fold_count(w: i64, max_finger: i64, grid: i64) -> Option<std::result::Result<i64, i64>> {
    let fewest = (w / max_finger + i64::from(w % max_finger != 0)).max(1);
    for count in fewest..=fewest.checked_add(FOLD_EXTRA_FINGERS)? {
        if w % count.checked_mul(grid)? == 0 {
            return Some(Ok(count));
        }
    }
    Some(Err(fewest))
}

/// The nearest positive width below (direction -1) or above (+1) w that folding splits, with
/// its finger count.
fn nearest_fold(w: i64, max_finger: i64, grid: i64, direction: i64) -> Option<(i64, i64)> {
    let mut width = w;
    // multiples of the fewest count of grid steps split, and so do whole strips, so one lies
    // within that count of steps
    for _ in 0..=w / max_finger + 1 {
        width = width.checked_add(direction * grid)?;
        if width <= 0 {
            return None;
        }
        if let Ok(count) = fold_count(width, max_finger, grid)? {
            return Some((width, count));
        }
    }
    None
}

/// The kit's finger limit holds for ng and for m * ng, because the m copies of a device are
/// drawn as one row of m * ng fingers.
fn check_fingers(at: &str, device: &Device, limit: &MosLimits, model: &str) -> Result<()> {
    let (ng, m) = (i64::from(device.ng), i64::from(device.m));
    if ng > limit.max_ng.value {
        crate::fail!(
            "{at}: ng = {ng} is above the limit of {} fingers of {model} ({})",
            limit.max_ng.value,
            limit.max_ng.source
        );
    }
    if m.saturating_mul(ng) > limit.max_ng.value {
        crate::fail!(
            "{at}: m * ng = {m} * {ng} fingers in one row is above the limit of {} fingers of {model} ({})",
            limit.max_ng.value,
            limit.max_ng.source
        );
    }
    Ok(())
}

fn instance_name(name: &str) -> &str {
    match name.as_bytes().first() {
        Some(b'X' | b'x') => &name[1..],
        _ => name,
    }
}

// KIT CHECK

/// Checks that the kit's ngspice models define every model onrow writes, with the terminal
/// count onrow writes.
pub fn check_models(netlist: &Netlist, pdk_root: &Path, kit: &str) -> Result<()> {
    let folder = pdk_root.join(kit).join("libs.tech").join("ngspice").join("models");
    let mut texts: HashMap<&str, String> = HashMap::new();
    for model in Model::ALL {
        let path = folder.join(model.kit_file());
        if !texts.contains_key(model.kit_file()) {
            let text = std::fs::read_to_string(&path)
                .map_err(|e| Error(format!("{}: cannot read the kit's models: {e}", path.display())))?;
            texts.insert(model.kit_file(), text);
        }
        let user = netlist
            .devices
            .iter()
            .find(|device| device.model == model)
            .map(|device| format!("{}:{}: {}: ", netlist.file, device.line, device.name))
            .unwrap_or_default();
        match find_subckt(&texts[model.kit_file()], model.name()) {
            None => crate::fail!("{user}model {} is not a .subckt in {}", model.name(), path.display()),
            Some((line, count)) if count != model.terminals().len() => crate::fail!(
                "{user}model {} has {count} terminals in {}:{line}, onrow expects {}",
                model.name(),
                path.display(),
                model.terminals().len()
            ),
            Some(_) => {}
        }
    }
    Ok(())
}

/// check_models with PDK_ROOT from the environment.
pub fn check_models_env(netlist: &Netlist, kit: &str) -> Result<()> {
    check_models(netlist, &crate::kit::pdk_root()?, kit)
}

/// Line and terminal count of `.subckt NAME ...`.
fn find_subckt(text: &str, name: &str) -> Option<(usize, usize)> {
    text.lines().enumerate().find_map(|(index, line)| {
        let mut words = line.split_whitespace();
        let keyword = words.next()?;
        let subckt = words.next()?;
        if !keyword.eq_ignore_ascii_case(".subckt") || !subckt.eq_ignore_ascii_case(name) {
            return None;
        }
        Some((index + 1, words.take_while(|word| !word.contains('=')).count()))
    })
}

fn parse_count(text: &str) -> std::result::Result<u32, String> {
    if text.is_empty() || !text.bytes().all(|b| b.is_ascii_digit()) {
        return Err(format!("{text} is not a whole number"));
    }
    match text.parse::<u32>() {
        Ok(0) => Err("it must be at least 1".to_string()),
        Ok(count) => Ok(count),
        Err(_) => Err(format!("{text} is too large")),
    }
}

// READER

struct Token {
    text: String,
    line: usize,
}

struct Statement {
    tokens: Vec<Token>,
    line: usize,
}

enum State {
    Before,
    Inside,
    After,
}

struct Reader<'a> {
    file: &'a str,
    name: String,
    ports: Vec<String>,
    line: usize,
    ends_line: usize,
    devices: Vec<Device>,
    instances: HashMap<String, usize>, // lower-case instance name, line
    pininfo: Vec<Statement>,
}

impl<'a> Reader<'a> {
    fn new(file: &'a str) -> Reader<'a> {
        Reader {
            file,
            name: String::new(),
            ports: Vec::new(),
            line: 0,
            ends_line: 0,
            devices: Vec::new(),
            instances: HashMap::new(),
            pininfo: Vec::new(),
        }
    }

    fn error<T>(&self, line: usize, reason: impl std::fmt::Display) -> Result<T> {
        Err(Error(format!("{}:{line}: {reason}", self.file)))
    }

    fn read(mut self, text: &str) -> Result<Netlist> {
        let mut state = State::Before;
        let mut last_line = 0;
        for statement in self.statements(text)? {
            last_line = statement.line;
            let first = &statement.tokens[0];
            let line = statement.line;
            let head = first.text.to_ascii_lowercase();
            if head.starts_with('.') {
                match (head.as_str(), &state) {
                    (".subckt", State::Before) => {
                        self.subckt(&statement)?;
                        state = State::Inside;
                    }
                    (".subckt", State::Inside) => return self.error(line, "a .subckt inside a .subckt"),
                    (".subckt", State::After) => return self.error(line, "a second .subckt (one per file)"),
                    (".ends", State::Inside) => {
                        self.ends(&statement)?;
                        self.ends_line = line;
                        state = State::After;
                    }
                    (".ends", _) => return self.error(line, ".ends with no open .subckt"),
                    _ => return self.error(line, format!("{} is not supported", first.text)),
                }
            } else if matches!(state, State::Inside) {
                self.device(&statement)?;
            } else {
                return self.error(line, format!("{} is outside the .subckt", first.text));
            }
        }
        match state {
            State::Before => self.error(last_line.max(1), "no .subckt"),
            State::Inside => self.error(self.line, format!(".subckt {} has no .ends", self.name)),
            State::After => self.finish(),
        }
    }

    /// Joins continuation lines and drops comments and blank lines. `*.PININFO` lines are kept
    /// apart, so a continuation line never joins one.
    fn statements(&mut self, text: &str) -> Result<Vec<Statement>> {
        let mut statements: Vec<Statement> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = index + 1;
            let trimmed = raw.trim();
            let mut words = trimmed.split_whitespace();
            if words.next().is_some_and(|word| word.eq_ignore_ascii_case("*.PININFO")) {
                self.pininfo.push(Statement {
                    tokens: words
                        .map(|word| Token {
                            text: word.to_string(),
                            line,
                        })
                        .collect(),
                    line,
                });
                continue;
            }
            if trimmed.is_empty() || trimmed.starts_with('*') {
                continue;
            }
            let body = trimmed.strip_prefix('+');
            let words = body.unwrap_or(trimmed).split_whitespace().map(|word| Token {
                text: word.to_string(),
                line,
            });
            if body.is_some() {
                let Some(statement) = statements.last_mut() else {
                    return self.error(line, "continuation line with no line before it");
                };
                statement.tokens.extend(words);
            } else {
                statements.push(Statement {
                    tokens: words.collect(),
                    line,
                });
            }
        }
        for statement in &mut statements {
            statement.tokens = join_equals(std::mem::take(&mut statement.tokens));
        }
        Ok(statements)
    }

    fn subckt(&mut self, statement: &Statement) -> Result<()> {
        let line = statement.line;
        let Some(name) = statement.tokens.get(1) else {
            return self.error(line, ".subckt has no name");
        };
        self.name = name.text.clone();
        self.line = line;
        for token in &statement.tokens[2..] {
            if token.text.contains('=') {
                return self.error(
                    token.line,
                    format!("parameter {} on the .subckt line is not supported", token.text),
                );
            }
            self.check_net(&token.text, token.line)?;
            if self.ports.contains(&token.text) {
                return self.error(token.line, format!("port {} is listed twice", token.text));
            }
            self.ports.push(token.text.clone());
        }
        Ok(())
    }

    fn ends(&self, statement: &Statement) -> Result<()> {
        match &statement.tokens[1..] {
            [] => Ok(()),
            [name] if name.text == self.name => Ok(()),
            [name] => self.error(
                name.line,
                format!(".ends {} does not match .subckt {}", name.text, self.name),
            ),
            [_, extra, ..] => self.error(extra.line, format!("unexpected {} after .ends", extra.text)),
        }
    }

    fn device(&mut self, statement: &Statement) -> Result<()> {
        let line = statement.line;
        let name = statement.tokens[0].text.clone();
        let letter = name.as_bytes()[0].to_ascii_uppercase();
        if letter != b'M' && letter != b'X' {
            return self.error(line, format!("element {name} is not supported (only M and X lines)"));
        }
        let instance = instance_name(&name);
        if instance.is_empty() {
            return self.error(line, format!("element {name} has no instance name"));
        }

        // positional words, then parameters
        let split = statement
            .tokens
            .iter()
            .position(|token| token.text.contains('='))
            .unwrap_or(statement.tokens.len());
        let (positional, parameters) = statement.tokens.split_at(split);
        if let Some(stray) = parameters.iter().find(|token| !token.text.contains('=')) {
            return self.error(stray.line, format!("{name}: {} after the parameters", stray.text));
        }
        if positional.len() < 2 {
            return self.error(line, format!("{name} has no model"));
        }
        let model_token = &positional[positional.len() - 1];
        let Some(model) = Model::from_name(&model_token.text) else {
            let message = match other_oxide(&model_token.text) {
                Some(other) => format!(
                    "{name}: {other} is the kit's thin-oxide device, and the row template takes the thick-oxide \
                     devices {} and {}",
                    Model::HvNmos.name(),
                    Model::HvPmos.name()
                ),
                None => format!("unknown device model {}", model_token.text),
            };
            return self.error(model_token.line, message);
        };
        if letter == b'M' && !model.is_mos() {
            return self.error(line, format!("{name}: {} must be on an X line", model.name()));
        }
        let nets = &positional[1..positional.len() - 1];
        let expected = model.terminals();
        if nets.len() != expected.len() {
            return self.error(
                line,
                format!(
                    "{name}: {} takes {} nets ({}), found {}",
                    model.name(),
                    expected.len(),
                    expected.join(" "),
                    nets.len()
                ),
            );
        }
        for net in nets {
            self.check_net(&net.text, net.line)?;
        }

        // parameters
        let allowed: &[&str] = if model.is_mos() {
            &MOS_PARAMETERS
        } else {
            &TAP_PARAMETERS
        };
        let mut values: HashMap<String, (i64, usize)> = HashMap::new();
        for token in parameters {
            let (key, value) = token.text.split_once('=').unwrap_or((&token.text, ""));
            let key = key.to_ascii_lowercase();
            if !allowed.contains(&key.as_str()) {
                return self.error(
                    token.line,
                    format!("{name}: unknown parameter {key} for {}", model.name()),
                );
            }
            if values.contains_key(&key) {
                return self.error(token.line, format!("{name}: parameter {key} is given twice"));
            }
            if value.is_empty() {
                return self.error(token.line, format!("{name}: parameter {key} has no value"));
            }
            let parsed = if key == "w" || key == "l" {
                parse_nm(value).and_then(|nm| {
                    if nm <= 0 {
                        Err("it must be positive".to_string())
                    } else if nm > GDS_RANGE_NM {
                        Err(format!("it is beyond the {GDS_RANGE_NM} nm that GDS coordinates hold"))
                    } else {
                        Ok(nm)
                    }
                })
            } else {
                parse_count(value).map(i64::from)
            };
            match parsed {
                Ok(number) => values.insert(key, (number, token.line)),
                Err(reason) => return self.error(token.line, format!("{name}: garbled {key}={value}: {reason}")),
            };
        }
        for key in ["w", "l"] {
            if !values.contains_key(key) {
                return self.error(line, format!("{name} has no {key}"));
            }
        }
        let get = |key: &str, default: i64| values.get(key).map_or(default, |(number, _)| *number);

        let folded = instance.to_ascii_lowercase();
        if let Some(first) = self.instances.get(&folded) {
            return self.error(line, format!("duplicate device name {name} (first on line {first})"));
        }
        self.instances.insert(folded, line);

        self.devices.push(Device {
            name: name.clone(),
            model,
            nets: nets.iter().map(|net| net.text.clone()).collect(),
            w_nm: get("w", 0),
            l_nm: get("l", 0),
            ng: get("ng", 1) as u32,
            m: get("m", 1) as u32,
            line,
        });
        Ok(())
    }

    fn check_net(&self, net: &str, line: usize) -> Result<()> {
        if net == "0" {
            return self.error(line, "net 0 is the global ground in ngspice");
        }
        if let Some(bad) = net.chars().find(|c| "(){}'\",;=".contains(*c)) {
            return self.error(line, format!("net name {net} contains {bad}"));
        }
        Ok(())
    }

    fn finish(mut self) -> Result<Netlist> {
        // names that ngspice and the LVS deck would merge
        let mut spelling: HashMap<String, &str> = HashMap::new();
        let named = self.ports.iter().map(|port| (port.as_str(), self.line)).chain(
            self.devices
                .iter()
                .flat_map(|device| device.nets.iter().map(move |net| (net.as_str(), device.line))),
        );
        for (net, line) in named {
            let first = *spelling.entry(net.to_ascii_lowercase()).or_insert(net);
            if first != net {
                return self.error(line, format!("net {net} differs from {first} only in case"));
            }
        }

        // rails: the kit's LVS reads vdd and Vss as the rails VDD and VSS, so the reader writes
        // them VDD and VSS from here on
        let spell_rail = |net: &mut String| {
            if let Some(rail) = rail(net) {
                *net = rail.to_string();
            }
        };
        self.ports.iter_mut().for_each(spell_rail);
        for device in &mut self.devices {
            device.nets.iter_mut().for_each(spell_rail);
        }
        for rail in [VDD, VSS] {
            if !self.ports.iter().any(|port| port == rail) {
                return self.error(
                    self.line,
                    format!("cell {} has no port {rail} (in any case)", self.name),
                );
            }
        }

        for port in &self.ports {
            let rail = port == VDD || port == VSS;
            if !rail && !self.devices.iter().any(|device| device.nets.contains(port)) {
                return self.error(self.line, format!("port {port} is on no device"));
            }
        }

        // bodies: the cell has one NWell on VDD and the substrate on VSS
        for device in &self.devices {
            let rail = match device.model {
                Model::HvNmos => VSS,
                Model::HvPmos => VDD,
                Model::Ntap | Model::Ptap => continue,
            };
            let body = &device.nets[3];
            if body != rail {
                return self.error(
                    device.line,
                    format!(
                        "{}: the body of {} is {body}, but it must be the {rail} port",
                        device.name,
                        device.model.name()
                    ),
                );
            }
        }

        // ties
        let mut first: HashMap<Model, usize> = HashMap::new();
        for device in self.devices.iter().filter(|device| !device.model.is_mos()) {
            let model = device.model.name();
            if let Some(line) = first.insert(device.model, device.line) {
                return self.error(
                    device.line,
                    format!(
                        "{}: a second {model} (first on line {line}), one is the most",
                        device.name
                    ),
                );
            }
            let rail = if device.model == Model::Ntap { VDD } else { VSS };
            if device.nets[0] != rail {
                return self.error(
                    device.line,
                    format!(
                        "{}: the {model} ties {}, but it must tie {rail}",
                        device.name, device.nets[0]
                    ),
                );
            }
        }

        let (directions, pininfo_line) = self.directions()?;
        Ok(Netlist {
            name: self.name,
            ports: self.ports,
            directions,
            devices: self.devices,
            file: self.file.to_string(),
            line: self.line,
            pininfo_line,
        })
    }

    /// Port directions from the one `*.PININFO` line inside the .subckt, in port order.
    fn directions(&self) -> Result<(Vec<Direction>, usize)> {
        let Some(pininfo) = self.pininfo.first() else {
            return self.error(
                self.line,
                format!(
                    "cell {} has no *.PININFO line (such as *.PININFO A:I Y:O VDD:P VSS:G)",
                    self.name
                ),
            );
        };
        let line = pininfo.line;
        if let Some(second) = self.pininfo.get(1) {
            return self.error(second.line, format!("a second *.PININFO (first on line {line})"));
        }
        if line < self.line || line > self.ends_line {
            return self.error(line, "*.PININFO is outside the .subckt");
        }

        let mut given: HashMap<String, Direction> = HashMap::new();
        for token in &pininfo.tokens {
            let entry = &token.text;
            let garbled = |reason: &str| self.error(line, format!("*.PININFO entry {entry} {reason}"));
            let Some((name, letter)) = entry.rsplit_once(':') else {
                return garbled("is not NAME:DIRECTION");
            };
            if name.is_empty() {
                return garbled("has no name");
            }
            let Some(direction) = Direction::from_letter(letter) else {
                return garbled("has a direction other than I, O, B, P or G");
            };
            let name = rail(name).unwrap_or(name);
            if !self.ports.iter().any(|port| port == name) {
                return garbled(&format!("names {name}, which is not a port of {}", self.name));
            }
            let allowed = match direction {
                Direction::Power => name == VDD,
                Direction::Ground => name == VSS,
                Direction::Input | Direction::Output => name != VDD && name != VSS,
                Direction::Inout => true,
            };
            if !allowed {
                return garbled("gives a direction that is not allowed there (P on VDD, G on VSS, I and O on signals)");
            }
            if given.insert(name.to_string(), direction).is_some() {
                return garbled(&format!("lists {name} a second time"));
            }
        }
        let mut directions = Vec::new();
        for port in &self.ports {
            match given.get(port) {
                Some(direction) => directions.push(*direction),
                None => return self.error(line, format!("*.PININFO gives no direction for port {port}")),
            }
        }
        Ok((directions, line))
    }
}

/// Joins `w = 1u`, `w= 1u` and `w =1u` into `w=1u`.
fn join_equals(tokens: Vec<Token>) -> Vec<Token> {
    let mut joined: Vec<Token> = Vec::with_capacity(tokens.len());
    for token in tokens {
        let glue = token.text.starts_with('=')
            || (!token.text.contains('=') && joined.last().is_some_and(|last| last.text.ends_with('=')));
        match joined.last_mut() {
            Some(last) if glue => last.text.push_str(&token.text),
            _ => joined.push(token),
        }
    }
    joined
}
