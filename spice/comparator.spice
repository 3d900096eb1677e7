* ============================================================================
* comparator.spice -- StrongARM comparator with done latch and SR latch
* ============================================================================

.subckt comparator inp inn clk outp outn vdda vssa

* ---------------------------------------------------------------- done latch
* done is set by a decision and cleared only while clk is low, so the
* comparator fires exactly once a clock and resets itself once decided.
xclock_p     clockb      clk         vdda        vdda  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xclock_n     clockb      clk         vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xdone_p1     done_mid    doneb       vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xdone_p2     done        clockb      done_mid    vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xdone_n1     done        doneb       vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xdone_n2     done        clockb      vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xdoneb_p1    doneb_mid   done        vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xdoneb_p2    doneb       valid       doneb_mid   vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xdoneb_n1    doneb       done        vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xdoneb_n2    doneb       valid       vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

* ---------------------------------------------------------------- fire and release
* The tail switch and the reset devices both follow fire, so a decision or
* a falling clock turns the tail off and the reset on in the same gate
* delay. On firing, only the release waits for the slow inverter, about
* 1 ns, so that the kick of the tail turning on settles while the latch is
* still held.
xfire_p1     fire_mid    clockb      vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xfire_p2     fire        done        fire_mid    vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xfire_n1     fire        clockb      vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xfire_n2     fire        done        vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xfireb_p     fireb       fire        vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xfireb_n     fireb       fire        vssa        vssa  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xtailon_p    tailon      fireb       vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xtailon_n    tailon      fireb       vssa        vssa  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xdelay_p     delayed     fireb       vdda        vdda  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u    $ sets the release delay
xdelay_n     delayed     fireb       vssa        vssa  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u
xdelayb_p    delayedb    delayed     vdda        vdda  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xdelayb_n    delayedb    delayed     vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xrelease_p1  release_mid fireb       vdda        vdda  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xrelease_p2  release     delayedb    release_mid vdda  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xrelease_n1  release     fireb       vssa        vssa  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xrelease_n2  release     delayedb    vssa        vssa  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ---------------------------------------------------------------- tail bias
* The tail is a current source, so that the pair current, and with it the
* gain that divides the latch mismatch, stays the same over the top-plate
* common mode. The reference draws about 1 uA at all times.
xreference   bias        vssa        vdda        vdda  sg13_lv_pmos w=0.3u  l=10u   ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    $ long, about 1 uA over the corners
xmirror      bias        bias        vssa        vssa  sg13_lv_nmos w=0.2u  l=1u    ng=1 as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u    $ 1:25 to the sink
xdecap       bias        vssa        cap_cmim w=10u l=10u

* ---------------------------------------------------------------- input stage
xtail        tail        tailon      sink        vssa  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
xsink        sink        bias        vssa        vssa  sg13_lv_nmos w=5u    l=1u    ng=1 as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u   $ about 27 uA at tt
xin_p        da          inp         tail        vssa  sg13_lv_nmos w=30u   l=0.5u  ng=2 as=10.2p   ad=5.7p   ps=61.4u  pd=30.76u   $ 30 um: about half the kick of 80 um (doc/failures.rst 2.9)
xin_n        db          inn         tail        vssa  sg13_lv_nmos w=30u   l=0.5u  ng=2 as=10.2p   ad=5.7p   ps=61.4u  pd=30.76u   $ weak inversion at the tail current

* ---------------------------------------------------------------- regeneration
* At a high common mode the pair leaves saturation soon after the latch
* starts, and the latch NMOS mismatch then reaches the input with less
* gain. The pair is wide, which keeps it in weak inversion and puts its
* drain capacitance against the latch nodes, and the latch PMOS are weak.
* At 80 um a side they held the offset shift within 0.25 LSB from 0.35 to
* 0.8 V, except at slow_cold above about 0.75 V. At 30 um the shift over
* the 0.45 to 0.55 V list is at most 0.156 mV (comp_offset, 40 samples a
* corner); the wider range was not run again.
xlatch_na    xa          xb          da          vssa  sg13_lv_nmos w=4u    l=0.5u  ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
xlatch_nb    xb          xa          db          vssa  sg13_lv_nmos w=4u    l=0.5u  ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
xlatch_pa    xa          xb          vdda        vdda  sg13_lv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xlatch_pb    xb          xa          vdda        vdda  sg13_lv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ---------------------------------------------------------------- reset
xreset_da    da          release     vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xreset_db    db          release     vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xreset_xa    xa          release     vdda        vdda  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xreset_xb    xb          release     vdda        vdda  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ---------------------------------------------------------------- decision sense
* A losing latch node only falls to the tail node, about half the supply
* at 0.8 V common mode, so the sense inverters have a high threshold. Both
* can then switch while the latch nodes fall together, so a side sets the
* SR latch and the done latch only while the other side is still high.
xsense_pa    lowa        xa          vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xsense_na    lowa        xa          vssa        vssa  sg13_lv_nmos w=0.3u  l=0.4u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xsense_pb    lowb        xb          vdda        vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xsense_nb    lowb        xb          vssa        vssa  sg13_lv_nmos w=0.3u  l=0.4u  ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xhigh_pa     higha       lowa        vdda        vdda  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xhigh_na     higha       lowa        vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xhigh_pb     highb       lowb        vdda        vdda  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xhigh_nb     highb       lowb        vssa        vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xsetp_p1     setpb       lowa        vdda        vdda  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xsetp_p2     setpb       highb       vdda        vdda  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xsetp_n1     setpb       lowa        setp_mid    vssa  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xsetp_n2     setp_mid    highb       vssa        vssa  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xsetn_p1     setnb       lowb        vdda        vdda  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xsetn_p2     setnb       higha       vdda        vdda  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xsetn_n1     setnb       lowb        setn_mid    vssa  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xsetn_n2     setn_mid    higha       vssa        vssa  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xvalid_p1    valid       setpb       vdda        vdda  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xvalid_p2    valid       setnb       vdda        vdda  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xvalid_n1    valid       setpb       valid_mid   vssa  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xvalid_n2    valid_mid   setnb       vssa        vssa  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* ---------------------------------------------------------------- SR latch
xsr_pp1      outp        setpb       vdda        vdda  sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xsr_pp2      outp        outn        vdda        vdda  sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xsr_np1      outp        setpb       outp_mid    vssa  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xsr_np2      outp_mid    outn        vssa        vssa  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xsr_pn1      outn        setnb       vdda        vdda  sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xsr_pn2      outn        outp        vdda        vdda  sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xsr_nn1      outn        setnb       outn_mid    vssa  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xsr_nn2      outn_mid    outp        vssa        vssa  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u

.ends comparator
