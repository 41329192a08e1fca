# ------------------------------------------------------------------------------
# tests/cases/drc/rule_decks/feol/gatpoly.drc   hand-written deck part for extractor tests
# ------------------------------------------------------------------------------

# Rule Gat.a: Min. GatPoly width is 0.13 um
logger.info('Executing rule Gat.a')
gat_a_value = drc_rules['Gat_a'].to_f
gat_a = gatpoly.width(gat_a_value.um, euclidian)
gat_a.output('Gat.a', "Gat.a : Min. GatPoly width: #{gat_a_value} µm")

# Rule Gat.g: Min. 45-degree GatPoly width where the bend is longer than 0.39 um is 0.16 um
logger.info('Executing rule Gat.g')
gat_g_value = drc_rules['Gat_g'].to_f
gat_g_length = drc_rules['Gat_g_min'].to_f
gat_g = gatpoly.edges.with_angle(45, absolute).with_length(gat_g_length.um, nil).width(gat_g_value.um)
gat_g.output('Gat.g', "Gat.g : Min. 45-degree GatPoly width if the bend is > 0.39 µm is #{gat_g_value} um")

# Rule Pad.i: dfpad without TopMetal2 not allowed
logger.info('Executing rule Pad.i')
pad_i = dfpad.not(topmetal2)
pad_i.output('Pad.i', 'Pad.i : dfpad without TopMetal2 not allowed')
