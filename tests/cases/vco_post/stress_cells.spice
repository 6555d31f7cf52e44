* two cells, one device each
.subckt vco_core vdd vss outp outn ivr
XM1 outp outn tail vss sg13_lv_nmos w=64u l=0.13u ng=64 m=1
XM2 outn outp tail vss sg13_lv_nmos w=64u l=0.13u ng=64 m=1
XR1 ivr tail vss rppd w=0.5e-6 l=8e-6 m=1 b=0
.ends
.subckt cml_buf vdd vss inp inn outp outn
XM1 outn gp vss vss sg13_lv_nmos w=32u l=0.13u ng=32 m=1
XC1 inp gp cap_cmim w=12e-6 l=12e-6 m=1
.ends
