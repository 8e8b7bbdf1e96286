# ---------------------------------------------------------------------------
# ageing_garbled.tcl : ageing file with an unclosed brace
# ---------------------------------------------------------------------------
set status          assumed
set powerlaw_a      {2.0e-3
set powerlaw_b      0.16
set powerlaw_ea     0.10
set powerlaw_tref   398.15
