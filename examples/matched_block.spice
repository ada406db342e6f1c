* matched_block: typed out by examples/matched_block_netlist.py; do not edit
.subckt matched_block ra_p ra_n rb_p rb_n ga da gb db mg mout ca_top ca_bottom cb_top cb_bottom vdd vss
*.PININFO ra_p:B ra_n:B rb_p:B rb_n:B ga:I da:O gb:I db:O mg:I mout:O ca_top:B ca_bottom:B cb_top:B cb_bottom:B vdd:B vss:B
* 1:3 rppd pair, dummies shorted to vss
XRA1 ra_p ra_1 vss rppd w=2e-6 l=8e-6 m=1 b=0
XRA2 ra_1 ra_n vss rppd w=2e-6 l=8e-6 m=1 b=0
XRB1 rb_p rb_1 vss rppd w=2e-6 l=8e-6 m=1 b=0
XRB2 rb_1 rb_2 vss rppd w=2e-6 l=8e-6 m=1 b=0
XRB3 rb_2 rb_3 vss rppd w=2e-6 l=8e-6 m=1 b=0
XRB4 rb_3 rb_4 vss rppd w=2e-6 l=8e-6 m=1 b=0
XRB5 rb_4 rb_5 vss rppd w=2e-6 l=8e-6 m=1 b=0
XRB6 rb_5 rb_n vss rppd w=2e-6 l=8e-6 m=1 b=0
XRD1 vss vss vss rppd w=2e-6 l=8e-6 m=1 b=0
XRD2 vss vss vss rppd w=2e-6 l=8e-6 m=1 b=0
* nmos pair, dummies on vss
XMA1 da ga vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=2 m=1
XMA2 da ga vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=2 m=1
XMB1 db gb vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=2 m=1
XMB2 db gb vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=2 m=1
XMD1 vss vss vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=2 m=1
XMD2 vss vss vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=2 m=1
* 1:4 pmos mirror, dummies on vdd
XMMA1 mg mg vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1
XMMB1 mout mg vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1
XMMB2 mout mg vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1
XMMB3 mout mg vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1
XMMB4 mout mg vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1
XMMD1 vdd vdd vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1
XMMD2 vdd vdd vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1
* 1:2 cap_cmim pair, top plate first, dummies on vss
XCA1 ca_top ca_bottom cap_cmim w=5e-6 l=5e-6 m=1
XCA2 ca_top ca_bottom cap_cmim w=5e-6 l=5e-6 m=1
XCB1 cb_top cb_bottom cap_cmim w=5e-6 l=5e-6 m=1
XCB2 cb_top cb_bottom cap_cmim w=5e-6 l=5e-6 m=1
XCB3 cb_top cb_bottom cap_cmim w=5e-6 l=5e-6 m=1
XCB4 cb_top cb_bottom cap_cmim w=5e-6 l=5e-6 m=1
XCD1 vss vss cap_cmim w=5e-6 l=5e-6 m=1
XCD2 vss vss cap_cmim w=5e-6 l=5e-6 m=1
.ends
