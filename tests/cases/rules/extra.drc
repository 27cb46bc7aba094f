# frozen_string_literal: true

class DRC::DRCLayer
    unless method_defined?(:original_output)
        alias_method :original_output, :output
    end

    def output(*args)
        count = self.hier_count()
        puts("Rule %s: %d error(s)" % [args[0], count])
        original_output(*args)
    end
end

-> do
    Activ.ext_with_area([["<", 0.122.um2]])
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
-> do
    Activ.ext_enclosed(ThickGateOx, 0.27.um)
end.().output("TGO.a", "Min. ThickGateOx extension over Activ = 0.27")
-> (;a) do
    a = Activ.ext_not(nmosHV).ext_interacting(nmosHV).ext_space(0.45.um, metric: projection, polygon_output: true)
    a.ext_and(Activ).ext_outside(nmoscl.ext_or(scr1))
end.().output("Gat.a3", "Min. GatPoly width for channel length of 3.3 V NFET = 0.45")
-> (;b) do
    b = Activ.ext_not(pmosHV).ext_interacting(pmosHV).ext_space(0.4.um, metric: projection, polygon_output: true)
    b.ext_and(Activ)
end.().output("Gat.a4", "Min. GatPoly width for channel length of 3.3 V PFET = 0.4")
GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.25.um, consider_intersecting_edges: false, polygon_output: true)
-> do
    GP_mosHV_Gat_b1.dup
end.().output("Gat.b1", "Min. space between unrelated 3.3 V GatPoly over Activ regions = 0.25")
-> do
    [ Activ.ext_enclosed(GP_Nsram, 0.18.um),
      GatPoly.inside(Activ)
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.()
-> do
    Cont_not_Act_GP.dup
end.().output("Cnt.g", "Cont must be within Activ or GatPoly")
-> do
    Cont.ext_enclosed(Metal1, 0.0.um)
end.().output("M1.c", "Min. Metal1 enclosure of Cont = 0.00")
-> do
    Via1.ext_enclosed(Metal2, 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
-> do
    Metal2.ext_with_area([["<", 0.144.um2]])
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
-> do
    Metal9.ext_with_area([["<", 0.144.um2]])
end.().output("M9.d", "Min. Metal9 area (µm²) = 0.144")
end.().output("M9.c1", "Min. Metal9 endcap enclosure of Via8")
end.().output("M9.f", "Min. Metal9 space to its slot = 0.1825")

if $latchUpRules
	-> (;x) do
	    x = all_ntie.ext_enlarge_inside(NWell, 20.0.um, 0.1.um)
	    PAct_NWell.ext_not(x).ext_outside(devExclud)
	end.().output("LU.a", "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00")
end
