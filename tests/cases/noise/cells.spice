* Cells for the test of the noise groups: a few devices of each block with the real nets
.subckt bias AVDD AVSS IB_INT
XMN1 NB NB AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends
.subckt integrator AVDD AVSS IBIAS VCMI IN OUT
XMP1 foldr IN tail tail sg13_hv_pmos w=200u l=1u ng=10 m=1
XMN1 foldr IBIAS srcr AVSS sg13_hv_nmos w=800u l=4u ng=40 m=1
XRN1 srcr AVSS AVSS rppd w=8u l=38.5u m=1 b=0
Cw1 IN AVSS 30f m=1
.ends
.subckt pga AVDD AVSS IN OUT
XMSCN IN CC A AVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends
