* models.lib   Statistical sections of nokit, sound and garbled
* ---------------------------------------------------------------------

.LIB spread
  .param nokit_lv_nmos_ctl_norm = 1.5
  .param num_sigmas = 2
  .param mc_nokit_lv_nmos_below = 'gauss(nokit_lv_nmos_ctl_norm, 1.98e-6, num_sigmas)'
  .param mc_nokit_lv_nmos_above = 'gauss(nokit_lv_nmos_ctl_norm, 2.02e-6, num_sigmas)'
  .param nokit_lv_nmos_below = mc_nokit_lv_nmos_below
.ENDL spread

.LIB mismatch
  .include parts/mismatch.lib
.ENDL mismatch

.LIB two_arguments
  .param nokit_lv_nmos_ctl_norm = 1.5
  .param mc_nokit_lv_nmos_ctl = 'gauss(nokit_lv_nmos_ctl_norm, 0.1)'
.ENDL two_arguments

.LIB unbalanced
  .param nokit_lv_nmos_ctl_norm = 1.5
  .param mc_nokit_lv_nmos_ctl = 'gauss((nokit_lv_nmos_ctl_norm, 0.1, 1)'
.ENDL unbalanced

.LIB unknown_nominal
  .param mc_nokit_lv_nmos_ctl = 'gauss(nokit_lv_nmos_vth_norm, 0.1, 1)'
.ENDL unknown_nominal

.LIB missing_include
  .include parts/none.lib
.ENDL missing_include
