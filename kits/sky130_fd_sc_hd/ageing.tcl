# ---------------------------------------------------------------------------
# ageing.tcl : assumed NBTI trap statistics for sky130_fd_sc_hd
# ---------------------------------------------------------------------------

# These values are assumed, not fitted to silicon. They are chosen so that
# ten years of constant stress at 125 C and 1.80 V give a shift of the same
# order as published NBTI data for 130 nm PMOS (tens of mV).
set status          assumed

# trap list
set cet_seed        20171130
set cet_traps       20000

# log10 of tau_C and tau_E in s at the reference condition, correlated
set cet_log_tau_c   {mean 6.0 sigma 3.5}
set cet_log_tau_e   {mean 7.5 sigma 3.5}
set cet_correlation 0.6

# threshold impact per trap, exponential, mean in V
set cet_impact      5.0e-6

# Arrhenius activation energies (eV) and voltage acceleration of capture
# (per V of stress supply), at the reference condition
set cet_ea_capture  0.50
set cet_ea_emission 0.40
set cet_gamma       3.0
set cet_tref        398.15    ;# K
set cet_vref        1.80      ;# V

# mission-aware log law: PMOS oxide thickness in nm (toxe of the kit's
# sky130_fd_pr__pfet_01v8 tt model card) and the supplies of the CET runs
# its K, B and beta are fitted to, at the reference temperature. K and B
# separate only over more than one supply.
set logmsa {tox 4.23 supplies {1.62 1.80 1.98}}
