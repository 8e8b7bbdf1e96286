# ---------------------------------------------------------------------------
# ageing.tcl : assumed NBTI parameters for sky130_fd_sc_hd
# ---------------------------------------------------------------------------

# These values are assumed, not fitted to silicon. They are chosen so that
# the power law gives about 46 mV after ten years at 400 K.
set status          assumed

# power law, shift = a(T) t^b with t in seconds
set powerlaw_a      2.0e-3    ;# V, at tref
set powerlaw_b      0.16
set powerlaw_ea     0.10      ;# eV, Arrhenius scaling of a
set powerlaw_tref   398.15    ;# K
