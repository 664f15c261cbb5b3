.LIB hbt_typ
.param vbic_re = 1.0
.param vbic_rbx = 1.0
.include sg13g2_hbt_mod.lib
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_re = 1.5
.param vbic_rbx = 1.25
.include sg13g2_hbt_mod.lib
.ENDL hbt_wcs
