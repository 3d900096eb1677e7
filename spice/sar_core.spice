* ----------------------------------------------------------------------------
* sar_core.spice  --  sampling switches, array, slices and comparator
* ----------------------------------------------------------------------------

.subckt sar_core inp inn vrp vrn vcm track precharge comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ compp compn vdda vssa

* ---- sampling
xbootp  inp  topp  track  vcm  vdda  vssa  bootstrap_switch
xbootn  inn  topn  track  vcm  vdda  vssa  bootstrap_switch

* ---- array
xarray  topp topn
+ botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ resa8 resa7 resa6 resa5 resa4 resa3 resa2 resa1 resa0
+ resb8 resb7 resb6 resb5 resb4 resb3 resb2 resb1 resb0
+ vcm vssa  cap_array

* ---- bit slices
xslice8  botp8 botn8 resa8 resb8  vrp vrn vcm  precharge up8 dn8  vdda vssa  bit_slice units=256
xslice7  botp7 botn7 resa7 resb7  vrp vrn vcm  precharge up7 dn7  vdda vssa  bit_slice units=128
xslice6  botp6 botn6 resa6 resb6  vrp vrn vcm  precharge up6 dn6  vdda vssa  bit_slice units=64
xslice5  botp5 botn5 resa5 resb5  vrp vrn vcm  precharge up5 dn5  vdda vssa  bit_slice units=32
xslice4  botp4 botn4 resa4 resb4  vrp vrn vcm  precharge up4 dn4  vdda vssa  bit_slice units=16
xslice3  botp3 botn3 resa3 resb3  vrp vrn vcm  precharge up3 dn3  vdda vssa  bit_slice units=8
xslice2  botp2 botn2 resa2 resb2  vrp vrn vcm  precharge up2 dn2  vdda vssa  bit_slice units=4
xslice1  botp1 botn1 resa1 resb1  vrp vrn vcm  precharge up1 dn1  vdda vssa  bit_slice units=2
xslice0  botp0 botn0 resa0 resb0  vrp vrn vcm  precharge up0 dn0  vdda vssa  bit_slice units=1

* ---- comparator
xcomp  topp topn  comp_clk  compp compn  vdda vssa  comparator

* ---- estimated wiring
* The array's own wiring comes from its extracted layout. What is left are
* the links from its pins to the blocks beside it: about 50 um of TopMetal1
* from each top plate to the comparator and switches, and about 15 um from
* each bottom-plate and reservoir pin to its slice.
cwtopp   topp   vssa  5f
cwtopn   topn   vssa  5f
cwbotp8  botp8  vssa  1f
cwbotn8  botn8  vssa  1f
cwresa8  resa8  vssa  1f
cwresb8  resb8  vssa  1f
cwbotp7  botp7  vssa  1f
cwbotn7  botn7  vssa  1f
cwresa7  resa7  vssa  1f
cwresb7  resb7  vssa  1f
cwbotp6  botp6  vssa  1f
cwbotn6  botn6  vssa  1f
cwresa6  resa6  vssa  1f
cwresb6  resb6  vssa  1f
cwbotp5  botp5  vssa  1f
cwbotn5  botn5  vssa  1f
cwresa5  resa5  vssa  1f
cwresb5  resb5  vssa  1f
cwbotp4  botp4  vssa  1f
cwbotn4  botn4  vssa  1f
cwresa4  resa4  vssa  1f
cwresb4  resb4  vssa  1f
cwbotp3  botp3  vssa  1f
cwbotn3  botn3  vssa  1f
cwresa3  resa3  vssa  1f
cwresb3  resb3  vssa  1f
cwbotp2  botp2  vssa  1f
cwbotn2  botn2  vssa  1f
cwresa2  resa2  vssa  1f
cwresb2  resb2  vssa  1f
cwbotp1  botp1  vssa  1f
cwbotn1  botn1  vssa  1f
cwresa1  resa1  vssa  1f
cwresb1  resb1  vssa  1f
cwbotp0  botp0  vssa  1f
cwbotn0  botn0  vssa  1f
cwresa0  resa0  vssa  1f
cwresb0  resb0  vssa  1f

* The reference and common-mode lines run along the slice row, about 400 um
* each.
cwvrp    vrp   vssa  40f
cwvrn    vrn   vssa  40f
cwvcm    vcm   vssa  40f

.ends sar_core
