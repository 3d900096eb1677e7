* ----------------------------------------------------------------------------
* converter.inc  --  converter, its logic and the outside world
* ----------------------------------------------------------------------------
* Each bench that includes this sets .param slow_pin, powered and release,
* and its own input sources on inp_pin and inn_pin. powered=0 ramps the
* supplies from zero with every capacitor empty; powered=1 holds them at
* their levels from t=0, for a start from the stated idle state.

* ---- levels above the leaf blocks
.include spice/sar_core.spice
.include spice/sar_adc.spice

* ---- supplies
vdda     vdda     0  pwl(0 {powered*vdd} 100n {vdd})
vddd     vddd     0  pwl(0 {powered*vdd} 100n {vdd})

* ---- reference pair and common mode, each through 1 kohm
vrefp    vrp_pin  0  pwl(0 {powered*vref} 100n {vref})
vrefn    vrn_pin  0  0
vcommon  vcm_pin  0  pwl(0 {powered*vcm} 100n {vcm})
rrefp    vrp_pin  vrp  1k
rrefn    vrn_pin  vrn  1k
rcommon  vcm_pin  vcm  1k

* ---- input, through 1 kohm a side
rinp     inp_pin  inp  1k
rinn     inn_pin  inn  1k

* ---- clock, 32 MHz with 200 ps edges, through 1 kohm
vclock   clk_pin  0  pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock   clk_pin  clk  1k

* ---- logic pins
* RST_N rises between clock edges, so the first conversion starts on the
* next rising edge and every conversion after it 500 ns (fast) later.
vreset   rst_n    0  pwl(0 0 {release} 0 {release+200p} {vdd})
venable  en       0  {vdd}
vslow    slow     0  {slow_pin}

* ---- converter
xadc  inp inn vrp vrn vcm clk
+ clk_logic comp_logic ctl_track ctl_precharge ctl_comp_clk
+ ctl_up8 ctl_up7 ctl_up6 ctl_up5 ctl_up4 ctl_up3 ctl_up2 ctl_up1 ctl_up0
+ ctl_dn8 ctl_dn7 ctl_dn6 ctl_dn5 ctl_dn4 ctl_dn3 ctl_dn2 ctl_dn1 ctl_dn0
+ vdda 0 vddd 0  sar_adc

* ---- sar_ctrl in Icarus
* Bridges switch at half supply with no unknown band, because Icarus takes
* 0-to-x and x-to-1 as two rising edges.
.model sar_logic  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl"] delay=10p
.model to_logic   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_cells   dac_bridge  out_low=0 out_high={vdd} t_rise=100p t_fall=100p

abridge_in  [clk_logic rst_n en slow comp_logic] [d_clk d_rst_n d_en d_slow d_comp] to_logic
alogic      [d_clk d_rst_n d_en d_slow d_comp]
+           [d_track d_precharge d_comp_clk
+            d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+            d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+            d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_drdy]
+           sar_logic
abridge_out [d_track d_precharge d_comp_clk
+            d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+            d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0]
+           [ctl_track ctl_precharge ctl_comp_clk
+            ctl_up8 ctl_up7 ctl_up6 ctl_up5 ctl_up4 ctl_up3 ctl_up2 ctl_up1 ctl_up0
+            ctl_dn8 ctl_dn7 ctl_dn6 ctl_dn5 ctl_dn4 ctl_dn3 ctl_dn2 ctl_dn1 ctl_dn0]  to_cells
abridge_dout [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_drdy]
+            [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy]  to_cells

* ---- transient settings
* ngspice cuts trtol to 1 where XSPICE devices are present, and xtrtol sets
* it back to 7. chgtol at ten times the default spares points on the logic
* and comparator nodes. Both need the breakpoints that every deck places
* after each firing (dalreso/converter.py).
.option method=gear reltol=1e-4 xtrtol=7 chgtol=1e-13
