* One macro on its own supplies, references, drivers and divider load, as in
* benches/fixture.spice, with the tail reference line brought out. The noise
* deck places two copies, so that neither copy's noise reaches the other through
* a shared node. The including deck sets bank, tail and vthr.
.subckt kosvel_noise_copy outp outn itail

* SUPPLIES
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vbench supb 0 {vdd}
Rbench supb vddb 0.5

* REFERENCES
Iref vddb iref 25u
Rref vddb iref 1meg
Cref vddb iref 0.2p
Vthr thrx 0 {vthr}
Rthr thrx vthr 10k

* CODES
Vb4 bank4x 0 {vdd*b4}
Vb3 bank3x 0 {vdd*b3}
Vb2 bank2x 0 {vdd*b2}
Vb1 bank1x 0 {vdd*b1}
Vb0 bank0x 0 {vdd*b0}
Vt2 tail2x 0 {vdd*t2}
Vt1 tail1x 0 {vdd*t1}
Vt0 tail0x 0 {vdd*t0}
Ven enx 0 {vdd}

* DIGITAL DRIVERS
XDEN en enx vddb 0 sg13g2_buf_1
XDB4 bank4 bank4x vddb 0 sg13g2_buf_1
XDB3 bank3 bank3x vddb 0 sg13g2_buf_1
XDB2 bank2 bank2x vddb 0 sg13g2_buf_1
XDB1 bank1 bank1x vddb 0 sg13g2_buf_1
XDB0 bank0 bank0x vddb 0 sg13g2_buf_1
XDT2 tail2 tail2x vddb 0 sg13g2_buf_1
XDT1 tail1 tail1x vddb 0 sg13g2_buf_1
XDT0 tail0 tail0x vddb 0 sg13g2_buf_1

* MACRO AND LOAD
XDUT vdd 0 iref vthr en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0 outp outn lo_p lo_n flag itail kosvel_inner
XDIV vddb 0 lo_p lo_n kosvel_divider_input
Cflag flag 0 2f
.ends kosvel_noise_copy
