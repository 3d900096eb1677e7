* ============================================================================
* bootstrap_switch.spice -- bootstrapped T-switch onto one top plate
* ============================================================================

.subckt bootstrap_switch in out sample vcm vdda vssa

* The boosted domain (boost_top, gate, latch) rides on boost_bottom, which
* follows the input while tracking and sits at vssa in hold. Every NMOS with
* its bulk on boost_bottom is drawn in an isolated p-well (isolation ring at
* vdda), and every PMOS with its bulk on boost_top in an n-well of its own.

* ---------------------------------------------------------------- hold phase
* The load on sample and on hold slows their edges, which keeps the Miller
* bumps of the inverter within a few millivolts of the rails.
xload       sample       vssa                                     cap_cmim w=5.8u l=5.8u  $ 50 fF
xhold_c     hold         vssa                                     cap_cmim w=3.6u l=3.6u  $ 20 fF
xhold_p     hold         sample       vdda         vdda         sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n     hold         sample       vssa         vssa         sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The bottom plate and the middle node are released about 3 ns into hold, so
* the gate has reached boost_bottom before either moves. An RC cannot
* overshoot the rails, which a slow inverter would.
xdelay      hold         hold_late    vssa                      rhigh w=0.5u l=10.2u  $ 30 kohm, about 3 ns with xdelay_c
xdelay_c    hold_late    vssa                                   cap_cmim w=8.2u l=8.2u  $ 100 fF

* ---------------------------------------------------------------- kick pulse
* kick rises with the end of sampling and falls slowly once hold_late is up,
* so the latch is kicked hard only towards hold.
xkick_p1    kick_mid     hold_late    vdda         vdda         sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_p2    kick         sample       kick_mid     vdda         sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_n1    kick         sample       vssa         vssa         sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_n2    kick         hold_late    vssa         vssa         sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ slow fall

* ---------------------------------------------------------------- boost capacitor
xboost      boost_top    boost_bottom                           cap_cmim w=10u l=10u  $ 150 fF
xanchor     boost_bottom vssa                                   cap_cmim w=10u l=10u  $ slows the bottom plate behind the top plate
xcharge     boost_top    gate         vdda         boost_top    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xground     boost_bottom hold_late    vssa         vssa         sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfollow     in           gate         boost_bottom boost_bottom sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ with xanchor sets the boost ramp

* ---------------------------------------------------------------- floating latch
* xstart sets the latch for tracking. The kick through xkick sets it for hold,
* so no device bridges the boosted domain and vssa while the gate is high.
xkick       latch        kick                                   cap_cmim w=3.6u l=3.6u  $ 20 fF
xpass_p     gate         latch        boost_top    boost_top    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_n    gate         latch        boost_bottom boost_bottom sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sets the sampling edge
xkeep_p     latch        gate         boost_top    boost_top    sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds against the slow kick fall
xkeep_n     latch        gate         boost_bottom boost_bottom sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weaker than the kick
xstart_top  latch        vdda         start_mid    boost_bottom sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ cascode, keeps the boost off xstart
xstart      start_mid    sample       boost_bottom boost_bottom sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsteady     gate         boost_bottom                           cap_cmim w=1.8u l=1.8u  $ 5 fF, damps the gate during the flips

* ---------------------------------------------------------------- T-switch
xseries_in  in           gate         middle       boost_bottom sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xseries_out middle       gate         out          boost_bottom sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ narrow and short: longer devices leak more here (halo)
xshunt      middle       hold_late    vcm          vssa         sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends bootstrap_switch
