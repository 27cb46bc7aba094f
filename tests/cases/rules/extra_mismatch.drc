# frozen_string_literal: true

-> do
    Activ.ext_with_area([["<", 0.125.um2]])
end.().output("Act.d", "Min. Activ area (µm²) = 0.125")
-> (;a) do
    a = Activ.ext_not(nmosHV).ext_interacting(nmosHV).ext_space(0.46.um, metric: projection, polygon_output: true)
    a.ext_and(Activ)
end.().output("Gat.a3", "Min. GatPoly width for channel length of 3.3 V NFET = 0.46")
-> (;b) do
    b = Activ.ext_not(pmosHV).ext_interacting(pmosHV).ext_space(0.35.um, metric: projection, polygon_output: true)
    b.ext_and(Activ)
end.().output("Gat.a4", "Min. GatPoly width for channel length of 3.3 V PFET = 0.35")
-> do
    Metal2.ext_with_area([["<", 0.143.um2]])
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.143")
