.subckt kosvel vdd vss iref vthr en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0 outp outn lo_p lo_n flag
XIN vdd vss iref vthr en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0 outp outn lo_p lo_n flag itail kosvel_inner
.ends kosvel

* The macro with the tail reference line as a port, so that a bench can turn
* the core's tail off while the other blocks stay biased.
.subckt kosvel_inner vdd vss iref vthr en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0 outp outn lo_p lo_n flag itail

* OSCILLATOR
XOSC vdd vss outp outn itail en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0 kosvel_oscillator

* SUPPORT BLOCKS
XBIAS vdd vss iref en itail ibuf idet icmp kosvel_bias
XBUF vdd vss outp outn ibuf lo_p lo_n kosvel_buffer
XDET vdd vss en outp outn vthr idet pk rep kosvel_detector
XCMP vdd vss pk rep icmp flag kosvel_comparator

* DECOUPLING
* 10 pF holds the 2f ripple of the tail under 5 mV, as two devices because one MIM may cover at most 5625 um2 (MIM.g)
XDEC0 vdd vss cap_cmim w=57.3u l=57.3u
XDEC1 vdd vss cap_cmim w=57.3u l=57.3u

* WIRE LOADS
* estimates for the routing between blocks
XWLP lo_p vss cparasitic c=10f
XWLN lo_n vss cparasitic c=10f
XWI itail vss cparasitic c=20f
.ends kosvel_inner
