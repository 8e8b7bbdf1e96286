# ---------------------------------------------------------------------------
# ageing_not_number.tcl : ageing file with a word for the voltage acceleration
# ---------------------------------------------------------------------------
set status          assumed
set cet_seed        1
set cet_traps       100
set cet_log_tau_c   {mean 4.0 sigma 3.0}
set cet_log_tau_e   {mean 6.0 sigma 3.0}
set cet_correlation 0.6
set cet_impact      1.0e-5
set cet_ea_capture  0.50
set cet_ea_emission 0.40
set cet_gamma       sixth
set cet_tref        398.15
set cet_vref        1.80
set logmsa          {tox 4.23 supplies {1.62 1.80 1.98}}
