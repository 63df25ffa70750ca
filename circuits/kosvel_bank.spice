.subckt kosvel_bank vdd vss outp outn bank4 bank3 bank2 bank1 bank0

* FIXED CAPACITANCE
* centres the span on 2.44 GHz at typical on the extracted core, with the gate path as a resonator
XCF outp outn cap_cmim w=19.4u l=19.4u

* BIT DRIVERS
XI0 bitb0 bank0 vdd vss sg13g2_inv_1
XI1 bitb1 bank1 vdd vss sg13g2_inv_1
XI2 bitb2 bank2 vdd vss sg13g2_inv_1
XI3 bitb3 bank3 vdd vss sg13g2_inv_1
XI4 bitb4 bank4 vdd vss sg13g2_inv_1

* BIAS
* 109 kohm per side and bit keeps the off state's Q near 30 and settles the on state in 0.1 us
XRA0 a0 bitb0 vss rhigh w=0.5u l=40u
XRB0 b0 bitb0 vss rhigh w=0.5u l=40u
XRA1 a1 bitb1 vss rhigh w=0.5u l=40u
XRB1 b1 bitb1 vss rhigh w=0.5u l=40u
XRA2 a2 bitb2 vss rhigh w=0.5u l=40u
XRB2 b2 bitb2 vss rhigh w=0.5u l=40u
XRA3 a3 bitb3 vss rhigh w=0.5u l=40u
XRB3 b3 bitb3 vss rhigh w=0.5u l=40u
XRA4 a4 bitb4 vss rhigh w=0.5u l=40u
XRB4 b4 bitb4 vss rhigh w=0.5u l=40u

* SWITCHES
* 20 um per unit gives Q 48 with the switch on in ss at 85 C; a bit's units share one device here
XS0 a0 bank0 b0 vss sg13_lv_nmos w=20u l=0.13u ng=8
XS1 a1 bank1 b1 vss sg13_lv_nmos w=40u l=0.13u ng=16
XS2 a2 bank2 b2 vss sg13_lv_nmos w=80u l=0.13u ng=32
XS3 a3 bank3 b3 vss sg13_lv_nmos w=160u l=0.13u ng=64
XS4 a4 bank4 b4 vss sg13_lv_nmos w=320u l=0.13u ng=128

* UNITS
* 43 fF per plate, about 25 fF of differential step, each unit its own instance for mismatch
XCP0_0 outp a0 cap_cmim w=5.75u l=5.75u
XCN0_0 outn b0 cap_cmim w=5.75u l=5.75u
XCP1_0 outp a1 cap_cmim w=5.75u l=5.75u
XCN1_0 outn b1 cap_cmim w=5.75u l=5.75u
XCP1_1 outp a1 cap_cmim w=5.75u l=5.75u
XCN1_1 outn b1 cap_cmim w=5.75u l=5.75u
XCP2_0 outp a2 cap_cmim w=5.75u l=5.75u
XCN2_0 outn b2 cap_cmim w=5.75u l=5.75u
XCP2_1 outp a2 cap_cmim w=5.75u l=5.75u
XCN2_1 outn b2 cap_cmim w=5.75u l=5.75u
XCP2_2 outp a2 cap_cmim w=5.75u l=5.75u
XCN2_2 outn b2 cap_cmim w=5.75u l=5.75u
XCP2_3 outp a2 cap_cmim w=5.75u l=5.75u
XCN2_3 outn b2 cap_cmim w=5.75u l=5.75u
XCP3_0 outp a3 cap_cmim w=5.75u l=5.75u
XCN3_0 outn b3 cap_cmim w=5.75u l=5.75u
XCP3_1 outp a3 cap_cmim w=5.75u l=5.75u
XCN3_1 outn b3 cap_cmim w=5.75u l=5.75u
XCP3_2 outp a3 cap_cmim w=5.75u l=5.75u
XCN3_2 outn b3 cap_cmim w=5.75u l=5.75u
XCP3_3 outp a3 cap_cmim w=5.75u l=5.75u
XCN3_3 outn b3 cap_cmim w=5.75u l=5.75u
XCP3_4 outp a3 cap_cmim w=5.75u l=5.75u
XCN3_4 outn b3 cap_cmim w=5.75u l=5.75u
XCP3_5 outp a3 cap_cmim w=5.75u l=5.75u
XCN3_5 outn b3 cap_cmim w=5.75u l=5.75u
XCP3_6 outp a3 cap_cmim w=5.75u l=5.75u
XCN3_6 outn b3 cap_cmim w=5.75u l=5.75u
XCP3_7 outp a3 cap_cmim w=5.75u l=5.75u
XCN3_7 outn b3 cap_cmim w=5.75u l=5.75u
XCP4_0 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_0 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_1 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_1 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_2 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_2 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_3 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_3 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_4 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_4 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_5 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_5 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_6 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_6 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_7 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_7 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_8 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_8 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_9 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_9 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_10 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_10 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_11 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_11 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_12 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_12 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_13 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_13 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_14 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_14 outn b4 cap_cmim w=5.75u l=5.75u
XCP4_15 outp a4 cap_cmim w=5.75u l=5.75u
XCN4_15 outn b4 cap_cmim w=5.75u l=5.75u
.ends kosvel_bank
