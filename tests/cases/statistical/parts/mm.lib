* mm.lib   Mismatch spreads of nokit, included from beside mismatch.lib
* ---------------------------------------------------------------------
.param nokit_lv_nmos_delvto_mm = 0.004
.param nokit_lv_nmos_dw_mm     = 4e-9
