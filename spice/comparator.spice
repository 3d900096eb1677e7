* ============================================================================
* comparator.spice -- StrongARM comparator with SR output latch
* ============================================================================

.subckt comparator inp inn clk outp outn vdda vssa

* ---------------------------------------------------------------- clocks
* The tail turns on two gate delays after clk rises, but the reset devices
* let go about 1 ns later. The pair's channel charge is drawn from the top
* plates while the latch is still held, and the top plates, which float on
* the reservoirs, settle before the latch starts to integrate. Released
* together, the kick was still ringing and moved the threshold by 4 mV.
xdelay1_p   clkb        clk         vdda        vdda        sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xdelay1_n   clkb        clk         vssa        vssa        sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xdelay2_p   clkd        clkb        vdda        vdda        sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xdelay2_n   clkd        clkb        vssa        vssa        sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xslow1_p    clks        clk         vdda        vdda        sg13_lv_pmos w=0.15u l=4u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ sets the release delay
xslow1_n    clks        clk         vssa        vssa        sg13_lv_nmos w=0.15u l=4u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xslow2_p    clkr        clks        vdda        vdda        sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xslow2_n    clkr        clks        vssa        vssa        sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ---------------------------------------------------------------- input stage
* The pair is NMOS because at slow_cold it has 117 mV of overdrive at 0.5 V
* against 94 mV for PMOS, and a PMOS version of equal matching decided
* 0.25 LSB in 6.1 ns against 1.4 ns. 20 um2 a device gives 1.2 mV sigma.
xtail       tail        clkd        vssa        vssa        sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xin_p       da          inp         tail        vssa        sg13_lv_nmos w=10u   l=2u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xin_n       db          inn         tail        vssa        sg13_lv_nmos w=10u   l=2u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u

* ---------------------------------------------------------------- regeneration
xlatch_na   xa          xb          da          vssa        sg13_lv_nmos w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ long for matching, second to the pair
xlatch_nb   xb          xa          db          vssa        sg13_lv_nmos w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xlatch_pa   xa          xb          vdda        vdda        sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xlatch_pb   xb          xa          vdda        vdda        sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---------------------------------------------------------------- reset
xreset_da   da          clkr        vdda        vdda        sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ wide, so the pair current of the overlap drops little
xreset_db   db          clkr        vdda        vdda        sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xreset_xa   xa          clkr        vdda        vdda        sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xreset_xb   xb          clkr        vdda        vdda        sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------- output buffers
* The latch nodes drive inverters rather than the SR latch itself. A gate
* load that depends on the stored decision acted as 1.8 mV of hysteresis.
xbuf_pa     seta        xa          vdda        vdda        sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xbuf_na     seta        xa          vssa        vssa        sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xbuf_pb     setb        xb          vdda        vdda        sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xbuf_nb     setb        xb          vssa        vssa        sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---------------------------------------------------------------- SR latch
xnor_pp1    norp        setb        vdda        vdda        sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnor_pp2    outp        outn        norp        vdda        sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnor_np1    outp        setb        vssa        vssa        sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xnor_np2    outp        outn        vssa        vssa        sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xnor_pn1    norn        seta        vdda        vdda        sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnor_pn2    outn        outp        norn        vdda        sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnor_nn1    outn        seta        vssa        vssa        sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xnor_nn2    outn        outp        vssa        vssa        sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

.ends comparator
