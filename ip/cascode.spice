* npn13g2 cascode
.subckt hoatwin_cascode base emit vb2 coll mid gnd

* input device, 0.25 mA per nx=4 instance keeps rb and its noise low
xq1_01 mid base emit gnd npn13G2 nx=4
xq1_02 mid base emit gnd npn13G2 nx=4
xq1_03 mid base emit gnd npn13G2 nx=4
xq1_04 mid base emit gnd npn13G2 nx=4
xq1_05 mid base emit gnd npn13G2 nx=4
xq1_06 mid base emit gnd npn13G2 nx=4
xq1_07 mid base emit gnd npn13G2 nx=4
xq1_08 mid base emit gnd npn13G2 nx=4
xq1_09 mid base emit gnd npn13G2 nx=4
xq1_10 mid base emit gnd npn13G2 nx=4
xq1_11 mid base emit gnd npn13G2 nx=4
xq1_12 mid base emit gnd npn13G2 nx=4
xq1_13 mid base emit gnd npn13G2 nx=4
xq1_14 mid base emit gnd npn13G2 nx=4
xq1_15 mid base emit gnd npn13G2 nx=4
xq1_16 mid base emit gnd npn13G2 nx=4
xq1_17 mid base emit gnd npn13G2 nx=4
xq1_18 mid base emit gnd npn13G2 nx=4
xq1_19 mid base emit gnd npn13G2 nx=4
xq1_20 mid base emit gnd npn13G2 nx=4

* cascode device, twice the density of q1 for less collector capacitance
xq2_01 coll vb2 mid gnd npn13G2 nx=4
xq2_02 coll vb2 mid gnd npn13G2 nx=4
xq2_03 coll vb2 mid gnd npn13G2 nx=4
xq2_04 coll vb2 mid gnd npn13G2 nx=4
xq2_05 coll vb2 mid gnd npn13G2 nx=4
xq2_06 coll vb2 mid gnd npn13G2 nx=4
xq2_07 coll vb2 mid gnd npn13G2 nx=4
xq2_08 coll vb2 mid gnd npn13G2 nx=4
xq2_09 coll vb2 mid gnd npn13G2 nx=4
xq2_10 coll vb2 mid gnd npn13G2 nx=4
.ends hoatwin_cascode
