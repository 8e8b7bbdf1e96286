# ---------------------------------------------------------------------------
# ageing_no_exponent.tcl : ageing file without powerlaw_b
# ---------------------------------------------------------------------------
set status          assumed
set powerlaw_a      2.0e-3
set powerlaw_ea     0.10
set powerlaw_tref   398.15
