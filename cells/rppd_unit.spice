* rppd_unit: one segment of the feedback divider

.subckt rppd_unit A B BULK
XR1 A B BULK rppd w=1u l=20u b=0
.ends rppd_unit
