magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1500 -1500 4000 4000
<< metal5 >>
rect 0 0 2120 2120
<< mimcap >>
rect 60 2040 2060 2060
rect 60 80 80 2040
rect 2040 80 2060 2040
rect 60 60 2060 80
<< mimcapcontact >>
rect 80 80 2040 2040
<< metal6 >>
rect 0 2040 2120 2120
rect 0 80 80 2040
rect 2040 80 2120 2040
rect 0 0 2120 80
<< labels >>
rlabel metal6 0 2060 2120 2120 0 PLUS
port 1 nsew
rlabel metal5 0 0 2120 60 0 MINUS
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 2120 2120
string generated_by layout/leaf/draw_cmim_unit.tcl
<< end >>
