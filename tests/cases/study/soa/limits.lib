* Limits on cards shaped like the kit's sg13g2_moshv_parm.lib, each model's its own
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103
+ rjunso        =  '5000.0 * l/w'              rjundo        =  '5000.0 * l/w'
+ SWSOA = 'SWSOA'
+ VGS_MAX = 3.1 VGD_MAX = 3.2 VGB_MAX = 3.3
+ VDS_MAX = 3.4 VDB_MAX = 1.5 VSB_MAX = 1.6
*
.model sg13g2_hv_nmos_psp_rf pspnqs103va       type          =  +1
+ SWSOA = 'SWSOA'
+ VGS_MAX = 9.1 VGD_MAX = 9.2 VGB_MAX = 9.3
+ VDS_MAX = 9.4 VDB_MAX = 9.5 VSB_MAX = 9.6
*
.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ level         =  103

+ SWSOA = 'SWSOA'
* a comment inside the card
+ VGS_MAX = 2.1 VGD_MAX = 2.2 VGB_MAX = 2.3
+ VDS_MAX = 2.4 VDB_MAX = 1.7 VSB_MAX = 1.8
