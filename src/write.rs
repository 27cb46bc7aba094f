use crate::compact::{pieces, union_area, CellKind, CellLayout, Lay, Rect};
use crate::error::{Error, Result};
use crate::kit::{is_rail, Model, VDD, VSS};
use crate::netlist::{Direction, Netlist};
use crate::rules::Rules;
use crate::template::Template;
use crate::units::micrometres;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefPin, LefPoint, LefPort, LefShape, LefSite,
};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

// GDS

fn fixed_dates() -> GdsDateTimes {
    // a fixed stamp keeps two builds byte-identical
    let stamp = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

fn boundary(layer: (i16, i16), r: &Rect) -> Result<GdsElement> {
    let c = |v: i64| -> Result<i32> { i32::try_from(v).map_err(|_| Error(format!("coordinate {v} out of range"))) };
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            GdsPoint::new(c(r.x0)?, c(r.y0)?),
            GdsPoint::new(c(r.x1)?, c(r.y0)?),
            GdsPoint::new(c(r.x1)?, c(r.y1)?),
            GdsPoint::new(c(r.x0)?, c(r.y1)?),
            GdsPoint::new(c(r.x0)?, c(r.y0)?),
        ],
        ..Default::default()
    }))
}

fn text(layer: (i16, i16), string: &str, x: i64, y: i64) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.0,
        texttype: layer.1,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

pub fn gds(cell: &CellLayout, rules: &Rules, path: &Path) -> Result<()> {
    let mut elems = Vec::new();
    let mut shapes = cell.shapes.clone();
    shapes.sort_by_key(|s| (s.lay, s.rect));
    shapes.dedup_by(|a, b| a.lay == b.lay && a.rect == b.rect);
    for s in &shapes {
        elems.push(boundary(rules.layer(s.lay.kit_name())?, &s.rect)?);
    }
    let pin_layer = rules.layer("metal1_pin")?;
    let label_layer = rules.layer("metal1_text")?;
    for pin in &cell.pins {
        elems.push(boundary(pin_layer, &pin.rect)?);
        let (x, y) = ((pin.rect.x0 + pin.rect.x1) / 2, (pin.rect.y0 + pin.rect.y1) / 2);
        elems.push(text(label_layer, &pin.net, x, y));
    }
    let marker_layer = rules.layer("text_drw")?;
    for m in &cell.markers {
        elems.push(text(marker_layer, &m.text, m.x, m.y));
    }
    let mut lib = GdsLibrary::new("onrow");
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(GdsStruct {
        name: cell.name.clone(),
        dates: fixed_dates(),
        elems,
    });
    lib.save(path).map_err(|e| Error(format!("{}: {e:?}", path.display())))
}

// LEF

/// lef21 0.2 ends the SITE, MACRO and END lines of a site or macro with " ;", writes a
/// site's "CLASS CORE;" with no space before the semicolon and leaves two spaces before the
/// semicolon of a class or an antenna area with no layer. The LEF grammar and OpenROAD's reader
/// refuse the first two, so this mends them and writes every line with single spaces.
fn lef_grammar(text: &str, names: &[&str]) -> String {
    let mut out = String::new();
    for line in text.lines() {
        let words = line.trim();
        let indent = if words.is_empty() {
            ""
        } else {
            &line[..line.len() - line.trim_start().len()]
        };
        let mut line = words.split_whitespace().collect::<Vec<_>>().join(" ");
        if line.ends_with(';') && !line.ends_with(" ;") {
            line.insert(line.len() - 1, ' ');
        }
        for keyword in ["SITE", "MACRO", "END"] {
            for name in names {
                if line == format!("{keyword} {name} ;") {
                    line = format!("{keyword} {name}");
                }
            }
        }
        out += indent;
        out += &line;
        out.push('\n');
    }
    out
}

fn um(v: i64) -> LefDecimal {
    LefDecimal::new(v, 3).normalize()
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0), um(r.y0)),
        LefPoint::new(um(r.x1), um(r.y1)),
    ))
}

fn metal_name(lay: Lay) -> Option<&'static str> {
    match lay {
        Lay::Metal1 => Some("Metal1"),
        Lay::Metal2 => Some("Metal2"),
        Lay::Via1 => Some("Via1"),
        _ => None,
    }
}

pub fn site_lef(template: &Template) -> Result<String> {
    let site = LefSite {
        name: template.site_name.clone(),
        class: lef21::LefSiteClass::Core,
        size: (um(template.site), um(template.height())),
        symmetry: Some(vec![lef21::LefSymmetry::Y]),
        row_pattern: Default::default(),
    };
    let lib = LefLibrary {
        sites: vec![site],
        version: Some(LefDecimal::new(58, 1)),
        ..Default::default()
    };
    let text = lib.to_string().map_err(|e| Error(format!("site LEF: {e:?}")))?;
    Ok(lef_grammar(&text, &[&template.site_name]))
}

pub fn lef(cell: &CellLayout, netlist: &Netlist, template: &Template) -> Result<String> {
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(lef21::LefMacroClass::Core {
        tp: match cell.kind {
            CellKind::Logic => None,
            CellKind::Tap => Some(lef21::LefCoreClassType::WellTap),
            CellKind::Fill => Some(lef21::LefCoreClassType::Spacer),
        },
    });
    m.foreign = Some(lef21::LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(um(0), um(0))),
        orient: Default::default(),
    });
    m.origin = Some(LefPoint::new(um(0), um(0)));
    m.size = Some((um(cell.width), um(cell.height)));
    m.symmetry = Some(vec![lef21::LefSymmetry::X, lef21::LefSymmetry::Y]);
    m.site = Some(template.site_name.clone());
    let directions = port_directions(netlist);
    if let Some(port) = netlist
        .ports
        .iter()
        .find(|port| !cell.pins.iter().any(|p| p.net == **port))
    {
        return Err(Error(format!("{}: port {port} has no pin in the layout", cell.name)));
    }
    let antenna = antenna_areas(cell)?;

    // pins in the order of the subckt's ports
    let mut pins: Vec<_> = cell.pins.iter().collect();
    pins.sort_by_key(|p| {
        netlist
            .ports
            .iter()
            .position(|port| *port == p.net)
            .unwrap_or(usize::MAX)
    });
    for pin in pins {
        let use_ = match pin.net.as_str() {
            VDD => Some(lef21::LefPinUse::Power),
            VSS => Some(lef21::LefPinUse::Ground),
            _ => Some(lef21::LefPinUse::Signal),
        };
        let direction = if pin.power {
            Some(lef21::LefPinDirection::Inout)
        } else {
            directions.get(&pin.net).cloned()
        };
        let mut antenna_attrs = Vec::new();
        if let (false, Some(area)) = (pin.power, antenna.get(&pin.net)) {
            if area.gate > 0 {
                antenna_attrs.push(antenna_attr("ANTENNAGATEAREA", area.gate)?);
            }
            if area.diffusion > 0 {
                antenna_attrs.push(antenna_attr("ANTENNADIFFAREA", area.diffusion)?);
            }
        }
        // every metal shape of the pin's net
        let mut layers: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
        layers.entry("Metal1").or_default().push(pin.rect);
        for s in cell
            .shapes
            .iter()
            .filter(|s| s.net.as_deref() == Some(pin.net.as_str()))
        {
            if let Some(layer) = metal_name(s.lay) {
                layers.entry(layer).or_default().push(s.rect);
            }
        }
        m.pins.push(LefPin {
            name: pin.net.clone(),
            ports: vec![LefPort {
                class: None,
                layers: layer_geometries(layers),
            }],
            direction,
            use_,
            shape: pin.power.then_some(lef21::LefPinShape::Abutment),
            antenna_attrs,
            ..Default::default()
        });
    }

    // metal of the nets that have no pin
    let mut obs: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for s in &cell.shapes {
        let Some(layer) = metal_name(s.lay) else { continue };
        let pinned = s
            .net
            .as_deref()
            .is_some_and(|net| cell.pins.iter().any(|p| p.net == net));
        if !pinned {
            obs.entry(layer).or_default().push(s.rect);
        }
    }
    m.obs = layer_geometries(obs);

    let lib = LefLibrary {
        macros: vec![m],
        version: Some(LefDecimal::new(58, 1)),
        ..Default::default()
    };
    let text = lib
        .to_string()
        .map_err(|e| Error(format!("{} LEF: {e:?}", cell.name)))?;
    Ok(lef_grammar(&text, &[&cell.name]))
}

fn layer_geometries(layers: BTreeMap<&str, Vec<Rect>>) -> Vec<LefLayerGeometries> {
    let mut out = Vec::new();
    for (layer, mut rects) in layers {
        rects.sort();
        rects.dedup();
        out.push(LefLayerGeometries {
            layer_name: layer.into(),
            geometries: rects.iter().map(lef_rect).collect(),
            ..Default::default()
        });
    }
    out
}

/// An area in nm2 as square micrometres, exactly.
pub fn area_um2(area_nm2: i64) -> String {
    LefDecimal::new(area_nm2, 6).normalize().to_string()
}

/// lef21 0.2 keeps the fields of an antenna attribute private, so it is built from its serde form.
fn antenna_attr(key: &str, area_nm2: i64) -> Result<lef21::LefPinAntennaAttr> {
    let value = area_um2(area_nm2);
    serde_json::from_value(serde_json::json!({ "key": key, "val": value, "layer": null }))
        .map_err(|e| Error(format!("{key} {value}: {e}")))
}

/// Antenna areas of a net, in nm2.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Antenna {
    pub gate: i64,
    pub diffusion: i64,
}

/// Antenna areas of every net from the drawn shapes. The gate area is GatPoly over Activ of
/// the gates of the net. The diffusion area is the Activ outside GatPoly of every piece that
/// holds a contact of the net.
pub fn antenna_areas(cell: &CellLayout) -> Result<BTreeMap<String, Antenna>> {
    let at = |r: &Rect| format!("({:.3}, {:.3})", r.x0 as f64 / 1000.0, r.y0 as f64 / 1000.0);
    let of = |lay: Lay| cell.shapes.iter().filter(move |s| s.lay == lay);
    let activ: Vec<Rect> = of(Lay::Activ).map(|s| s.rect).collect();
    let poly: Vec<Rect> = of(Lay::GatPoly).map(|s| s.rect).collect();
    let mut out: BTreeMap<String, Antenna> = BTreeMap::new();

    // gates
    let mut gates: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for s in of(Lay::GatPoly) {
        for a in &activ {
            let Some(gate) = overlap(&s.rect, a) else { continue };
            let net = s
                .net
                .as_deref()
                .ok_or_else(|| Error(format!("{}: the gate at {} carries no net", cell.name, at(&gate))))?;
            gates.entry(net).or_default().push(gate);
        }
    }
    for (net, rects) in gates {
        out.entry(net.to_string()).or_default().gate = union_area(&rects);
    }

    // source and drain pieces
    for piece in diffusion_pieces(&activ, &poly) {
        let mut nets: Vec<&str> = Vec::new();
        for s in of(Lay::Cont) {
            if !piece.iter().any(|r| overlap(&s.rect, r).is_some()) {
                continue;
            }
            let net = s
                .net
                .as_deref()
                .ok_or_else(|| Error(format!("{}: the contact at {} carries no net", cell.name, at(&s.rect))))?;
            if !nets.contains(&net) {
                nets.push(net);
            }
        }
        match nets[..] {
            [] => {}
            [net] => out.entry(net.to_string()).or_default().diffusion += union_area(&piece),
            _ => {
                return Err(Error(format!(
                    "{}: the diffusion at {} holds contacts of nets {}",
                    cell.name,
                    at(&piece[0]),
                    nets.join(" and ")
                )))
            }
        }
    }
    Ok(out)
}

/// The common part of two rectangles, if it has an area.
fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect {
        x0: a.x0.max(b.x0),
        y0: a.y0.max(b.y0),
        x1: a.x1.min(b.x1),
        y1: a.y1.min(b.y1),
    };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

/// Activ outside GatPoly in connected pieces, each a list of rectangles along a grid of the
/// shapes' own edges.
fn diffusion_pieces(activ: &[Rect], poly: &[Rect]) -> Vec<Vec<Rect>> {
    let edges = |f: fn(&Rect) -> [i64; 2]| {
        let mut v: Vec<i64> = activ.iter().chain(poly).flat_map(f).collect();
        v.sort();
        v.dedup();
        v
    };
    let xs = edges(|r| [r.x0, r.x1]);
    let ys = edges(|r| [r.y0, r.y1]);
    let mut runs = Vec::new();
    for y in ys.windows(2) {
        let mut run: Option<Rect> = None;
        for x in xs.windows(2) {
            let cell = Rect {
                x0: x[0],
                y0: y[0],
                x1: x[1],
                y1: y[1],
            };
            let inside = |r: &Rect| r.x0 <= cell.x0 && cell.x1 <= r.x1 && r.y0 <= cell.y0 && cell.y1 <= r.y1;
            let open = activ.iter().any(inside) && !poly.iter().any(inside);
            match (open, run.as_mut()) {
                (true, Some(r)) => r.x1 = cell.x1,
                (true, None) => run = Some(cell),
                (false, _) => runs.extend(run.take()),
            }
        }
        runs.extend(run);
    }
    pieces(&runs)
}

/// LEF directions of the ports, from the netlist's `*.PININFO` line. Rails are INOUT.
fn port_directions(netlist: &Netlist) -> BTreeMap<String, lef21::LefPinDirection> {
    netlist
        .ports
        .iter()
        .zip(&netlist.directions)
        .map(|(port, direction)| {
            let direction = match direction {
                Direction::Input => lef21::LefPinDirection::Input,
                Direction::Output => lef21::LefPinDirection::Output { tristate: false },
                Direction::Inout | Direction::Power | Direction::Ground => lef21::LefPinDirection::Inout,
            };
            (port.clone(), direction)
        })
        .collect()
}

// CDL

/// The well and substrate nets behind the ties, as the kit's LVS deck names them by their labels.
pub const WELL_NET: &str = "well";
pub const SUBSTRATE_NET: &str = "sub!";

/// The cell as CDL for the kit's KLayout LVS deck, with the rail stripes as an `ntap1` and a
/// `ptap1` of the drawn width `width` (nm) and the MOS bodies on the nets behind the ties.
///
/// MOS devices are M lines as in the kit's own CDL. Taps are R lines, because the deck reads
/// ntap1 and ptap1 as devices only from R lines and takes an X line for a call of an empty
/// subcircuit.
pub fn cdl(netlist: &Netlist, width: i64, template: &Template) -> Result<String> {
    let mut out = String::new();
    let mut head = format!(".SUBCKT {}", netlist.name);
    let mut pininfo = "*.PININFO".to_string();
    for (port, direction) in netlist.ports.iter().zip(&netlist.directions) {
        let _ = write!(head, " {port}");
        let _ = write!(pininfo, " {port}:{}", direction.letter());
    }
    let _ = writeln!(out, "{head}");
    let _ = writeln!(out, "{pininfo}");
    let behind = [WELL_NET, SUBSTRATE_NET];
    for device in &netlist.devices {
        let model = device.model.name();
        let (w, l) = (micrometres(device.w_nm), micrometres(device.l_nm));
        if device.model.is_mos() {
            let taken = device.nets[..3]
                .iter()
                .find(|net| behind.iter().any(|b| net.eq_ignore_ascii_case(b)));
            if let Some(net) = taken {
                return Err(Error(format!(
                    "{}: {} has a terminal on {net}, the name of the net behind a tie",
                    netlist.name, device.name
                )));
            }
            let body = if device.model == Model::HvNmos {
                SUBSTRATE_NET
            } else {
                WELL_NET
            };
            let _ = writeln!(
                out,
                "M{} {} {body} {model} m={} w={w} l={l} ng={}",
                device.instance(),
                device.nets[..3].join(" "),
                device.m,
                device.ng
            );
        } else {
            let nets = device.nets.join(" ");
            let _ = writeln!(out, "R{} {nets} {model} w={w} l={l}", device.instance());
        }
    }
    let l = micrometres(width);
    for (name, rail, net, model, stripe) in [
        ("rail_ntap", VDD, WELL_NET, Model::Ntap, template.ntap_stripe),
        ("rail_ptap", VSS, SUBSTRATE_NET, Model::Ptap, template.ptap_stripe),
    ] {
        if netlist.devices.iter().any(|d| d.instance().eq_ignore_ascii_case(name)) {
            return Err(Error(format!(
                "{}: a device named {name} takes the name of a rail tie",
                netlist.name
            )));
        }
        let w = micrometres(stripe.height());
        let _ = writeln!(out, "R{name} {rail} {net} {} w={w} l={l}", model.name());
    }
    out.push_str(".ENDS\n");
    Ok(out)
}

// VERILOG

/// Value of a net for one input vector by switch-level evaluation, or None where it floats,
/// fights or hangs on a net that does (the storage node of a latch).
fn evaluate(netlist: &Netlist, inputs: &BTreeMap<String, bool>, output: &str) -> Option<bool> {
    let mut sources = inputs.clone();
    sources.insert(VDD.into(), true);
    sources.insert(VSS.into(), false);
    let mut value = sources.clone();
    let mut nets: Vec<&String> = netlist
        .devices
        .iter()
        .flat_map(|d| d.nets.iter())
        .filter(|n| !sources.contains_key(*n))
        .collect();
    nets.sort();
    nets.dedup();

    // a net once known keeps its value, so the rounds end
    for _ in 0..=nets.len() {
        let mut changed = false;
        for net in &nets {
            if value.contains_key(*net) {
                continue;
            }
            if let Some(level) = conducts(netlist, &value, &sources, net) {
                value.insert((*net).clone(), level);
                changed = true;
            }
        }
        if !changed {
            break;
        }
    }
    value.get(output).copied()
}

/// The level that conducting devices bring to `net` from the rails and inputs.
///
/// The net's group is every net it reaches through devices that conduct. Its level is known
/// only when every device at the group has a known gate and the group reaches sources of one
/// level. A group that reaches none floats, and one that reaches both fights.
fn conducts(
    netlist: &Netlist,
    value: &BTreeMap<String, bool>,
    sources: &BTreeMap<String, bool>,
    net: &str,
) -> Option<bool> {
    let mut group = vec![net.to_string()];
    let mut frontier = vec![net.to_string()];
    let mut levels = (false, false); // a source at 0, a source at 1
    while let Some(at) = frontier.pop() {
        for d in netlist.devices.iter().filter(|d| d.model.is_mos()) {
            let (drain, gate, source) = (&d.nets[0], &d.nets[1], &d.nets[2]);
            let other = if *drain == at {
                source
            } else if *source == at {
                drain
            } else {
                continue;
            };
            let on = (*value.get(gate)?) == (d.model == Model::HvNmos);
            if !on || group.contains(other) {
                continue;
            }
            group.push(other.clone());
            match sources.get(other) {
                Some(true) => levels.1 = true,
                Some(false) => levels.0 = true,
                None => frontier.push(other.clone()),
            }
        }
    }
    match levels {
        (false, true) => Some(true),
        (true, false) => Some(false),
        _ => None,
    }
}

/// A Verilog model of the cell's function, from its transistors and the directions of its
/// `*.PININFO` line. A cell that this switch-level model cannot evaluate fails, naming the
/// reason.
pub fn verilog(netlist: &Netlist) -> Result<String> {
    let name = &netlist.name;
    let signals: Vec<&String> = netlist.ports.iter().filter(|p| !is_rail(p)).collect();
    let of = |wanted: Direction| -> Vec<&String> {
        signals
            .iter()
            .copied()
            .filter(|p| netlist.direction(p) == Some(wanted))
            .collect()
    };
    let (inputs, outputs) = (of(Direction::Input), of(Direction::Output));
    if let Some(port) = of(Direction::Inout).first() {
        return Err(Error(format!(
            "{name}: port {port} is an inout (B), which the model cannot drive"
        )));
    }
    if inputs.len() > 8 {
        return Err(Error(format!(
            "{name}: {} inputs are too many for a truth table",
            inputs.len()
        )));
    }
    let mut text = format!("// {name}: generated by onrow from its netlist\n");
    text += &format!(
        "module {name} ({});\n",
        signals.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", ")
    );
    for i in &inputs {
        text += &format!("  input {i};\n");
    }
    for o in &outputs {
        text += &format!("  output {o};\n");
    }
    for o in &outputs {
        let mut terms = Vec::new();
        for code in 0..(1u32 << inputs.len()) {
            let vector: BTreeMap<String, bool> = inputs
                .iter()
                .enumerate()
                .map(|(k, name)| ((*name).clone(), code >> k & 1 == 1))
                .collect();
            let literals: Vec<String> = inputs
                .iter()
                .map(|name| {
                    if vector[*name] {
                        name.to_string()
                    } else {
                        format!("~{name}")
                    }
                })
                .collect();
            match evaluate(netlist, &vector, o) {
                Some(true) => terms.push(literals.join(" & ")),
                Some(false) => {}
                None => {
                    let at: Vec<String> = inputs.iter().map(|i| format!("{i}={}", u8::from(vector[*i]))).collect();
                    return Err(Error(format!(
                        "{name}: {o} floats or fights for {}",
                        if at.is_empty() {
                            "no input".to_string()
                        } else {
                            at.join(" ")
                        }
                    )));
                }
            }
        }
        let expression = if terms.is_empty() {
            "1'b0".to_string()
        } else if terms.len() == 1 << inputs.len() {
            "1'b1".to_string()
        } else {
            terms.iter().map(|t| format!("({t})")).collect::<Vec<_>>().join(" | ")
        };
        text += &format!("  assign {o} = {expression};\n");
    }
    text += "endmodule\n";
    Ok(text)
}
