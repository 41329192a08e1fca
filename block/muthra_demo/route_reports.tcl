# ------------------------------------------------------------------------------
# route_reports.tcl   a violation report after every router iteration
# ------------------------------------------------------------------------------

# -drc_report_iter_step starts at iteration 1; the debug level writes iteration 0 too
set_debug_level DRT report 1
