use crate::compact::{self, CellLayout};
use crate::design_rules::DesignRules;
use crate::error::{Error, Result};
use crate::limits::DeviceLimits;
use crate::netlist::Netlist;
use crate::pairs::{self, CriticalPair};
use crate::rules::Rules;
use crate::template::Template;
use crate::{place, route};
use std::path::{Path, PathBuf};

/// A synthesised cell with the figures that `onrow build` reports.
pub struct Synthesis {
    pub netlist: Netlist, // as written
    pub layout: CellLayout,
    pub columns: usize,
    pub crossing: place::Crossing,  // at the boundary of largest overflow
    pub largest: usize,             // the largest crossing count over all boundaries
    pub busiest: (usize, usize),    // the boundary with the most Metal1 wires, and their count
    pub busiest_m2: (usize, usize), // the boundary with the most horizontal Metal2 wires, and their count
}

/// What every cell of a build reads once: the template, the kit's rules and device limits.
pub struct Context {
    pub template: Template,
    pub rules: Rules,
    pub design: DesignRules,
    pub limits: DeviceLimits,
    pub pdk_root: PathBuf,
}

impl Context {
    pub fn load(template_path: &Path) -> Result<Context> {
        let template = Template::load(template_path)?;
        let pdk_root = crate::kit::pdk_root()?;
        let rules = Rules::open(&pdk_root, &template.kit)?;
        template.check(&rules, &pdk_root)?;
        let design = DesignRules::load(&rules)?;
        let limits = DeviceLimits::load(&rules, &pdk_root, &template.kit)?;
        Ok(Context {
            template,
            rules,
            design,
            limits,
            pdk_root,
        })
    }

    /// Reads a cell netlist and runs every netlist check. Returns the netlist as written and
    /// the netlist folded into fingers.
    pub fn netlist(&self, path: &Path) -> Result<(Netlist, Netlist)> {
        let mut netlist = Netlist::parse_file(path)?;
        let cell = path.file_stem().and_then(|s| s.to_str()).unwrap_or_default();
        if netlist.name != cell {
            return Err(Error(format!(
                "{}:{}: the subckt is {}, not {cell}",
                path.display(),
                netlist.line,
                netlist.name
            )));
        }
        crate::netlist::check_models(&netlist, &self.pdk_root, &self.template.kit)?;
        netlist.check_grid(self.design.grid)?;
        netlist.check_limits(&self.limits)?;
        netlist.check_ties(&self.design, &self.template)?;
        let original = netlist.clone();
        netlist.fold(
            self.template.n.active.height(),
            self.template.p.active.height(),
            self.design.grid,
        )?;
        netlist.check_folded(&self.limits)?;
        Ok((original, netlist))
    }

    /// The layout of a cell netlist, with the netlist as written.
    pub fn synthesise(&self, path: &Path) -> Result<(Netlist, CellLayout)> {
        let synthesis = self.synthesise_with_figures(path)?;
        Ok((synthesis.netlist, synthesis.layout))
    }

    /// The layout of a cell netlist with the placement's and the routing's figures.
    pub fn synthesise_with_figures(&self, path: &Path) -> Result<Synthesis> {
        let (original, netlist) = self.netlist(path)?;
        let critical = pairs::read_beside(path, &original)?;
        let (placement, routing) = self.place_and_route(&netlist, &critical)?;
        let layout = compact::compact(&placement, &routing, &self.template, &self.design, &netlist.ports)?;
        let crossing = place::crossing(&placement, &self.template, &self.design)?;
        let largest = place::cost(&placement, &self.template, &self.design)?.crossing;
        Ok(Synthesis {
            netlist: original,
            layout,
            columns: placement.columns.len(),
            crossing,
            largest,
            busiest: routing.busiest(placement.columns.len()),
            busiest_m2: routing.busiest_m2(placement.columns.len()),
        })
    }

    /// The placements in order of the placer's cost, each routed in turn until one routes. The
    /// error of the first placement stands when none routes.
    pub fn place_and_route(
        &self,
        netlist: &Netlist,
        critical: &[CriticalPair],
    ) -> Result<(place::Placement, route::Routing)> {
        let mut first_error = None;
        for placement in place::placements(netlist, critical, &self.template, &self.design, place::MOVES)? {
            match route::route(&placement, &self.template, &self.design, &netlist.ports) {
                Ok(routing) => return Ok((placement, routing)),
                Err(e) => {
                    first_error.get_or_insert(e);
                }
            }
        }
        Err(first_error.expect("at least one placement"))
    }

    /// Checks the latch-up reach of a cell from its own ties and rail stripes.
    pub fn check_ties(&self, layout: &CellLayout) -> Result<()> {
        compact::check_reach(layout, &self.design)
    }
}
