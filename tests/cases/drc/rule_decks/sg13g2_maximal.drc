# ------------------------------------------------------------------------------
# tests/cases/drc/rule_decks/sg13g2_maximal.drc   hand-written deck part for extractor tests
# ------------------------------------------------------------------------------

NWell_enclosure = PAct.ext_enclosed(NWell, 0.31.um)
-> do
    NWell_enclosure.dup
end.().output("NW.c", "Min. NWell enclosure of P+Activ = 0.31")
-> do
    GatPoly.ext_enclosed(Activ, 0.23.um, metric: projection)
end.().output("Act.c", "Min. Activ drain/source extension = 0.23")
-> do
    Activ.ext_with_area([["<", 0.122.um2]])
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
