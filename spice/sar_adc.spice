* ----------------------------------------------------------------------------
* sar_adc.spice  --  converter core with its logic interface cells
* ----------------------------------------------------------------------------
* The logic side (clk_logic, comp_logic and the ctl_ nets) connects to
* sar_ctrl.  The interface cells are kit standard cells on the logic supply.

.subckt sar_adc inp inn vrp vrn vcm clk
+ clk_logic comp_logic ctl_track ctl_precharge ctl_comp_clk
+ ctl_up8 ctl_up7 ctl_up6 ctl_up5 ctl_up4 ctl_up3 ctl_up2 ctl_up1 ctl_up0
+ ctl_dn8 ctl_dn7 ctl_dn6 ctl_dn5 ctl_dn4 ctl_dn3 ctl_dn2 ctl_dn1 ctl_dn0
+ vdda vssa vddd vssd

xcore  inp inn vrp vrn vcm  track precharge comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ compp compn  vdda vssa  sar_core

* ---- receivers
xclkin   clk_logic   clk    vddd vssd  sg13g2_buf_1
xcompin  comp_logic  compp  vddd vssd  sg13g2_buf_1
* compn carries the same load as compp, so the latch stays balanced
xcompnl  compn_load  compn  vddd vssd  sg13g2_buf_1

* ---- drivers
* track drives two bootstrap switches, precharge nine slices
xdtrack  track      ctl_track      vddd vssd  sg13g2_buf_2
xdpre    precharge  ctl_precharge  vddd vssd  sg13g2_buf_4
xdcomp   comp_clk   ctl_comp_clk   vddd vssd  sg13g2_buf_4
xdup8    up8        ctl_up8        vddd vssd  sg13g2_buf_1
xdup7    up7        ctl_up7        vddd vssd  sg13g2_buf_1
xdup6    up6        ctl_up6        vddd vssd  sg13g2_buf_1
xdup5    up5        ctl_up5        vddd vssd  sg13g2_buf_1
xdup4    up4        ctl_up4        vddd vssd  sg13g2_buf_1
xdup3    up3        ctl_up3        vddd vssd  sg13g2_buf_1
xdup2    up2        ctl_up2        vddd vssd  sg13g2_buf_1
xdup1    up1        ctl_up1        vddd vssd  sg13g2_buf_1
xdup0    up0        ctl_up0        vddd vssd  sg13g2_buf_1
xddn8    dn8        ctl_dn8        vddd vssd  sg13g2_buf_1
xddn7    dn7        ctl_dn7        vddd vssd  sg13g2_buf_1
xddn6    dn6        ctl_dn6        vddd vssd  sg13g2_buf_1
xddn5    dn5        ctl_dn5        vddd vssd  sg13g2_buf_1
xddn4    dn4        ctl_dn4        vddd vssd  sg13g2_buf_1
xddn3    dn3        ctl_dn3        vddd vssd  sg13g2_buf_1
xddn2    dn2        ctl_dn2        vddd vssd  sg13g2_buf_1
xddn1    dn1        ctl_dn1        vddd vssd  sg13g2_buf_1
xddn0    dn0        ctl_dn0        vddd vssd  sg13g2_buf_1

* ---- estimated wiring
* Control nets cross from the logic block to the slice row, about 150 um.
cwtrack   track      vssa  12f
cwpre     precharge  vssa  20f
cwcomp    comp_clk   vssa  12f
cwup8     up8        vssa  10f
cwdn8     dn8        vssa  10f
cwup7     up7        vssa  10f
cwdn7     dn7        vssa  10f
cwup6     up6        vssa  10f
cwdn6     dn6        vssa  10f
cwup5     up5        vssa  10f
cwdn5     dn5        vssa  10f
cwup4     up4        vssa  10f
cwdn4     dn4        vssa  10f
cwup3     up3        vssa  10f
cwdn3     dn3        vssa  10f
cwup2     up2        vssa  10f
cwdn2     dn2        vssa  10f
cwup1     up1        vssa  10f
cwdn1     dn1        vssa  10f
cwup0     up0        vssa  10f
cwdn0     dn0        vssa  10f

.ends sar_adc
