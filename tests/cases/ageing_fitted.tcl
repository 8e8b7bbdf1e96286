# ---------------------------------------------------------------------------
# ageing_fitted.tcl : ageing file that does not say its values are assumed
# ---------------------------------------------------------------------------
set status          fitted
set powerlaw_a      2.0e-3
set powerlaw_b      0.16
set powerlaw_ea     0.10
set powerlaw_tref   398.15
