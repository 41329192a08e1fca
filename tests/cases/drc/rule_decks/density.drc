# ------------------------------------------------------------------------------
# tests/cases/drc/rule_decks/density.drc   hand-written deck part for extractor tests
# ------------------------------------------------------------------------------

m1_j_val = drc_rules['M1_j'].to_f

# Rule M1.j: Min. global Metal1 density [%]= 35.0.
logger.info('Executing rule M1.j')
if m1_ratio < m1_j_val
  output_global_density_violation(report_channel,
                                  logger,
                                  'M1.j',
                                  "M1.j: Min. global Metal1 density [%]: #{format_percent(m1_j_val)}.",
                                  m1_ratio)
end
