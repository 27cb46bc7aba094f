# frozen_string_literal: true

end.().output("M9.a", "Min. Metal9 width = 0.90")

# CODE, MESSAGE AND JSON

-> do
    Activ.ext_enclosed(ThickGateOx, 0.27.um)
end.().output("TGO.a", "Min. ThickGateOx extension over Activ = 0.27")
-> do
    Gate.ext_enclosed(ThickGateOx, 0.34.um)
end.().output("TGO.c", "Min. ThickGateOx extension over GatPoly over Activ = 0.35")
-> (;a) do
    a = Activ.ext_not(nmosHV).ext_interacting(nmosHV).ext_space(0.50.um, metric: projection, polygon_output: true)
    a.ext_and(Activ)
end.().output("Gat.a3", "Min. GatPoly width for channel length of 3.3 V NFET = 0.45")
-> (;b) do
    b = Activ.ext_not(pmosHV).ext_interacting(pmosHV).ext_space(0.405.um, metric: projection, polygon_output: true)
    b.ext_and(Activ)
end.().output("Gat.a4", "Min. GatPoly width for channel length of 3.3 V PFET = 0.4")
-> do
    [ Activ.ext_enclosed(GatPoly, 0.18.um),
      GatPoly.inside(Activ)
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.()

# FOLLOWED ASSIGNMENTS

Activ_Act_d = Activ.ext_with_area([["<", 0.122.um2]])
GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.25.um, consider_intersecting_edges: false)
GP_Gat_b1 = GP_mosHV_Gat_b1.dup
Metal2_M2_d = Metal2.ext_with_area([["<", 0.143975.um2]])
-> do
    Activ_Act_d.dup
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
-> do
    GP_Gat_b1.dup
end.().output("Gat.b1", "Min. space between unrelated 3.3 V GatPoly over Activ regions = 0.25")
-> do
    Metal2_M2_d.dup
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
-> do
    NWell_unassigned.dup
end.().output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.31")

NWell_1 = NWell.ext_width(0.62.um)
NWell_2 = NWell_1
NWell_3 = NWell_2.dup
NWell_4 = NWell_3.dup
NWell_5 = NWell_4.dup
NWell_6 = NWell_5.dup
NWell_7 = NWell_6.dup
NWell_8 = NWell_7.dup
NWell_9 = NWell_8.dup
-> do
    NWell_8
end.().output("NW.a", "Min. NWell width = 0.62")
-> do
    NWell_9.dup
end.().output("NW.b", "Min. NWell space or notch = 0.62")

# SEVERAL NUMBERS

-> (;x) do
    x = all_ntie.ext_enlarge_inside(NWell, 20.0.um, 0.1.um)
    PAct_NWell.ext_not(x).ext_outside(devExclud)
end.().output("LU.a", "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00")
-> (;x) do
    x = all_ptie.ext_enlarge_inside(PWell, 25.0.um, 0.1.um)
    NAct_PWell.ext_not(x)
end.().output("LU.b", "Max. space from any portion of N+Activ to a substrate tie = 20.00")
-> (;x) do
    x = V1.ext_rectangles(false, false, [["==", 0.19.um]], [["==", 0.19.um]], nil)
    x.drc(if_any(
        !rectangles,
        (if_any(enclosed(Metal1) < 0.01.um, enclosed(Metal1, projection) < 0.05.um))))
end.().output("V1.c1", "Min. Metal1 endcap enclosure of Via1 = 0.05")
-> do
    Metal1.sized(0.1.um).ext_with_area([["<", 0.09.um2]])
end.().output("M1.d", "Min. Metal1 area (µm²) = 0.09")
-> do
    Metal1.ext_with_area([["<", 0.16.um2]])
end.().output("M1.a", "Min. Metal1 width = 0.16")
-> do
    Via1.ext_space(0.29.um)
end.().output("V1.b1_nr", "Via1 array size from which V1.b1 applies = 3")
-> do
    Metal9.sized(-0.1.um).ext_width(0.9.um)
end.().output("M9.b", "Min. Metal9 width after an undersize = 0.90")

# ANGLES

-> do
    Via1.ext_outside(EdgeSeal).ext_enclosed(Metal2, 0.005.um, min_angle: 0, max_angle: 180)
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
-> do
    Via2.ext_enclosed(Metal3, 0.005.um, outer_max_angle: 180)
end.().output("M3.c", "Min. Metal3 enclosure of Via2 = 0.005")

# UNREADABLE CODE

-> do
    Metal3.ext_width(width.um)
end.().output("M3.c1", "Min. Metal3 endcap enclosure of Via2 = 0.05")
-> do
    Metal4.sized(-5.0.um/2.0).ext_enclosed(Via3, 0.05.um)
end.().output("M4.c1", "Min. Metal4 endcap enclosure of Via3 = 0.05")
-> do
    Metal5.ext_enclosed(Via4, 0.05)
end.().output("M5.c1", "Min. Metal5 endcap enclosure of Via4 = 0.05")
-> do
    Metal9.ext_width(0.9.micron)
end.().output("M9.c", "Min. Metal9 width = 0.90")
end.().output("M9.e", "Min. Metal9 width = 0.90")
-> do Metal9.ext_width(0.9.um)
end.().output("M9.g", "Min. Metal9 width = 0.90")
-> do
    Metal9.sized(1.0.um - 0.1.um)
end.().output("M9.i", "Min. Metal9 width = 0.90")
Metal9.output("M9.j", "Min. Metal9 width = 0.90")
[3, 4].each do |via_no|
    -> do
        Metal9.ext_width(0.9.um)
    end.().output("V#{via_no}.z", "Min. width = 0.90")
end
Metal9.output("M9.h", "Min. Metal9 width = 0.90")
