* ota: linearised subthreshold OTA, one ladder resistor unit of wallhum-notch
.subckt ota inp inn out ib vdd vss
* ib reference
XMNB r r vss vss sg13_lv_nmos w=1u l=40u m=4  $ NMOS unit 1/40 for every copy of ib on r, since the kit's VT moves with L by corner; L = 40 halves gds/ID against L = 10
XMNBC ib ib r vss sg13_lv_nmos w=6u l=40u  $ stacked diode, gate line of MNRC; 1.5x MNRC's density cancels MNRC's DIBL so that xr = r at ff

* copy into the PMOS reference
XMNR xr r vss vss sg13_lv_nmos w=1u l=40u m=5  $ 5:4 against MNB sets gm = 50 nS at ib = 10 nA
XMNRC pb ib xr vss sg13_lv_nmos w=5u l=40u  $ cascode, pins the copy's vds to MNB's
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=16u m=12  $ PMOS unit 4/16 for the reference, tails and sink feed: 4x the area of 2/8 at the same VSG, for offset

* triplet tails, 6:6:4 units (centre weight 0.667)
XMPT1 v1 pb vdd vdd sg13_lv_pmos w=4u l=16u m=6
XMPT2 v2 pb vdd vdd sg13_lv_pmos w=4u l=16u m=6
XMPT3 v3 pb vdd vdd sg13_lv_pmos w=4u l=16u m=4

* input level shift
XMNF1 vdd inp yp vss sg13_lv_nmos w=1u l=28u  $ NMOS follower, bulk at vss (gain 0.85), 0.74 mV sigma VT; kept short since its gate-channel leakage grows as L^2 at fixed current
XMNF2 vdd inn yn vss sg13_lv_nmos w=1u l=28u
XMNS1 yp r vss vss sg13_lv_nmos w=4u l=40u  $ follower sink, 15 nA at ib = 10 nA; this current holds the followers' VGS at 0.29 V at ss, as with 0.35/14, for the tails' headroom
XMNS2 yn r vss vss sg13_lv_nmos w=4u l=40u

* multi-tanh triplet, each pair in its own n-well at its tail
* Outer pairs are 11:1 units and crossed (offset ln(11)/2 in tanh units), the centre pair 4:4.
XMI1P fp yp s1P v1 sg13_lv_pmos w=2u l=4u m=11  $ pair unit 2/4, weak inversion below 2 nA
XMD1P s1P s1P v1 v1 sg13_lv_pmos w=2u l=4u m=11  $ degeneration diode, same unit as the input; widens tanh by n + 1
XMI1N fn yn s1N v1 sg13_lv_pmos w=2u l=4u
XMD1N s1N s1N v1 v1 sg13_lv_pmos w=2u l=4u
XMI2P fp yp s2P v2 sg13_lv_pmos w=2u l=4u
XMD2P s2P s2P v2 v2 sg13_lv_pmos w=2u l=4u
XMI2N fn yn s2N v2 sg13_lv_pmos w=2u l=4u m=11
XMD2N s2N s2N v2 v2 sg13_lv_pmos w=2u l=4u m=11
XMI3P fp yp s3P v3 sg13_lv_pmos w=2u l=4u m=4
XMD3P s3P s3P v3 v3 sg13_lv_pmos w=2u l=4u m=4
XMI3N fn yn s3N v3 sg13_lv_pmos w=2u l=4u m=4
XMD3N s3N s3N v3 v3 sg13_lv_pmos w=2u l=4u m=4

* fold sinks on their own gate line
* A sink unit this large sits 40 mV lower in VGS than 1/40, which would leave MNR without headroom at ss on r.
XMPF rf pb vdd vdd sg13_lv_pmos w=4u l=16u m=3  $ 3 PMOS units, 3.1 nA into the sink diode
XMNFD rf rf vss vss sg13_lv_nmos w=8u l=160u  $ sink unit 8/160; 4:1 against it gives 12.5 nA a sink
XMNFP fp rf vss vss sg13_lv_nmos w=8u l=160u m=4  $ 7.6 mV of offset per mV of VT: 5120 um2 and W = 8 for the width error
XMNFN fn rf vss vss sg13_lv_nmos w=8u l=160u m=4  $ r_out = ro(sink) x gain of MNCN

* folded cascode
XMPV vbn pb vdd vdd sg13_lv_pmos w=8u l=16u  $ common-gate bias feed, 2 nA; sets no gm ratio
XMPVD vss vss vbn vbn sg13_lv_pmos w=0.2u l=40u  $ vbn is a PMOS VSG, so the fold nodes track VT(p) - VT(n) (0.21, 0.19, 0.14 V at ss, tt, ff)
XMNCP a vbn fp vss sg13_lv_nmos w=0.5u l=40u  $ common gate, narrow and long for gds/ID 0.2-0.3 /V
XMNCN out vbn fn vss sg13_lv_nmos w=0.5u l=40u
XMPM1 c1 c1 vdd vdd sg13_lv_pmos w=12u l=4u m=4  $ four 12/4 units: wider single devices have a higher VT in this kit; VSG 0.25 V at ss
XMPM1C a a c1 c1 sg13_lv_pmos w=2u l=4u  $ narrow cascode in its own well; 6x less drain leakage at ff, 70 C than 12 um
XMPM2 c2 c1 vdd vdd sg13_lv_pmos w=12u l=4u m=4
XMPM2C out a c2 c2 sg13_lv_pmos w=2u l=4u

* Operating-point guesses, each an offset from a rail or from vdd/2 between its tt and ss values.
* The eleven-unit filter then converges without dynamic gmin stepping.
.nodeset v(r)=0.16 v(xr)=0.15 v(pb)={vdd-0.27} v(v1)={vdd/2+0.25} v(v2)={vdd/2+0.25} v(v3)={vdd/2+0.25} v(yp)={vdd/2-0.25} v(yn)={vdd/2-0.25} v(s1p)={vdd/2+0.03} v(s1n)={vdd/2+0.03} v(s2p)={vdd/2+0.03} v(s2n)={vdd/2+0.03} v(s3p)={vdd/2+0.03} v(s3n)={vdd/2+0.03} v(rf)=0.1 v(fp)=0.2 v(fn)=0.2 v(vbn)=0.43 v(a)={vdd-0.54} v(c1)={vdd-0.25} v(c2)={vdd-0.25}
.ends ota
