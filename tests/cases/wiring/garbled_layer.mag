magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 100 30
<< metl2 >>
rect 0 0 100 30
<< labels >>
rlabel metal1 0 0 100 30 0 A
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 100 30
<< end >>
