.subckt kosvel_detector vdd vss en outp outn vthr idet pk rep

* BIAS
XMb1 idet idet vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ; half of the 10 uA sink, idet stays above 0.35 V at slow_cold
XMb2 idet idet vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ; second half of the diode
XMpk pk idet vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; 2 uA hold pull-up, long for matching to the replica source
* The replica followers run at three times the current density of the main
* followers. The added n*Ut*ln(3) in the threshold cancels the loss of detector
* efficiency with temperature, which would otherwise move the trip by about 0.1 Vpp.
XMrep rep idet vdd vdd sg13_lv_pmos w=18u l=4u ng=9 ; 18 uA, nine fingers of the XMpk unit

* ENABLE
* The bias turns the idet sink off while en is low, which left the diode with no
* DC path and failed the operating point at ss and 0 C. XMoff holds idet at vdd
* instead, so every source here is off in standby.
XMoff idet en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; standby pull-up, off while the sink runs
XMen pk en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds pk at vdd while en is low, leakage far below 2 uA
XMenr rep vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; always-off copy of XMen on rep
XMdn dsw en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; cuts the follower current while pk is held, few mV during valley pulses
XMdr dsr vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; always-on copy of XMdn, three times wider for nine times the current

* COUPLING
* The bottom plates face the tank, where their parasitic is harmless.
XCp gp outp cap_cmim w=12u l=12u ; 218 fF, passes 85% of the swing to the follower gates
XCn gn outn cap_cmim w=12u l=12u ; 218 fF, as XCp
XRp vthr gp vss rppd w=0.5u l=40u ; 21 kohm, high-pass corner far below 2.4 GHz
XRn vthr gn vss rppd w=0.5u l=40u ; 21 kohm, as XRp
XCt vthr vss cap_cmim w=14u l=14u ; 300 fF, absorbs the gate kick when pk is released
Xwgp gp vss cparasitic c=3f
Xwgn gn vss cparasitic c=3f

* FOLLOWERS
* Each well is tied to its own source so that pk tracks the gate valley with unit gain.
XMfp dsw gp pk pk sg13_lv_pmos w=20u l=0.3u ng=2 ; weak inversion at 1 uA, 6 um2 for about 0.85 mV sigma of the pair at pk, 35 fF of gate
XMfn dsw gn pk pk sg13_lv_pmos w=20u l=0.3u ng=2 ; as XMfp
XMrp dsr vss rep rep sg13_lv_pmos w=60u l=0.3u ng=6 ; three XMfp in parallel at 9 uA, about 0.45 mV sigma at rep
XMrn dsr vss rep rep sg13_lv_pmos w=60u l=0.3u ng=6 ; as XMrp

* HOLD
XChp pk vss cap_cmim w=5u l=5u ; 39 fF, keeps the 4.9 GHz ripple on pk near 2 mV
XChr rep vss cap_cmim w=5u l=5u ; equal load on rep
Xwpk pk vss cparasitic c=3f
Xwrep rep vss cparasitic c=3f

.ends kosvel_detector
