# ------------------------------------------------------------------------------
# tests/cases/drc/ihp-sg13g2.drc   hand-written main deck for extractor tests
# ------------------------------------------------------------------------------

drc_rules = get_drc_values(logger)

# %include rule_decks/feol/gatpoly.drc
