* mismatch.lib   One nokit device, its mismatch drawn in two branches
* ---------------------------------------------------------------------
.include mm.lib

.subckt nokit_nmos d g s b
+ w=0.5u l=0.13u m=1 mm_ok=1
.if (m == 1)
  Nnokit d g s b nokit_psp
  + w='agauss(w, nokit_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + delvto='agauss(0, nokit_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
  Nnokit d g s b nokit_psp mult='m'
  + delvto='agauss(0,  nokit_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends
