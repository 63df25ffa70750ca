* Kosvel test fixture: supply, references, digital drivers and the divider load
* around one kosvel instance. The including deck sets bank and vthr, and drives
* enx, clkx and tail2x..tail0x.

* SUPPLIES
* Vsup feeds the macro alone. The drivers, the reference and the divider load
* sit on a bench supply of their own, so i(Vsup) is the macro's current.
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vbench supb 0 {vdd}
Rbench supb vddb 0.5

* REFERENCES
* iref from a current source with 1 Mohm and 0.2 pF across it
Iref vddb iref 25u
Rref vddb iref 1meg
Cref vddb iref 0.2p
Vthr thrx 0 {vthr}
Rthr thrx vthr 10k

* BANK CODE
.param b4={floor(bank/16)-2*floor(bank/32)} b3={floor(bank/8)-2*floor(bank/16)}
.param b2={floor(bank/4)-2*floor(bank/8)} b1={floor(bank/2)-2*floor(bank/4)}
.param b0={bank-2*floor(bank/2)}
Vb4 bank4x 0 {vdd*b4}
Vb3 bank3x 0 {vdd*b3}
Vb2 bank2x 0 {vdd*b2}
Vb1 bank1x 0 {vdd*b1}
Vb0 bank0x 0 {vdd*b0}

* DIGITAL DRIVERS
* every digital net reaches the macro through a kit buffer
XDEN en enx vddb 0 sg13g2_buf_1
XDCK clk clkx vddb 0 sg13g2_buf_1
XDB4 bank4 bank4x vddb 0 sg13g2_buf_1
XDB3 bank3 bank3x vddb 0 sg13g2_buf_1
XDB2 bank2 bank2x vddb 0 sg13g2_buf_1
XDB1 bank1 bank1x vddb 0 sg13g2_buf_1
XDB0 bank0 bank0x vddb 0 sg13g2_buf_1
XDT2 tail2 tail2x vddb 0 sg13g2_buf_1
XDT1 tail1 tail1x vddb 0 sg13g2_buf_1
XDT0 tail0 tail0x vddb 0 sg13g2_buf_1

* MACRO AND LOAD
XDUT vdd 0 iref vthr en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0 outp outn lo_p lo_n flag kosvel
XDIV vddb 0 lo_p lo_n kosvel_divider_input
Cflag flag 0 2f
