# ---------------------------------------------------------------------------
# ageing_not_number.tcl : ageing file with a word for the exponent
# ---------------------------------------------------------------------------
set status          assumed
set powerlaw_a      2.0e-3
set powerlaw_b      sixth
set powerlaw_ea     0.10
set powerlaw_tref   398.15
