launch_tree_tb  stand-in for the logic's clock tree in the lane
* ------------------------------------------------------------------
* launch_tree_tb.sp  insertion delay of the lane's launch buffers
* ------------------------------------------------------------------
.inc sg13g2_stdcell.spice
.option warn=1

vdd    vdd    0      {vdd}
vck    source 0      pulse(0 {vdd} 1n 50p 50p 1.55n 3.2n)
rck    source ck312  50

* four in a row, as tree_depth in the lane
xtree1 tree1  ck312  vdd 0  sg13g2_buf_4
xtree2 tree2  tree1  vdd 0  sg13g2_buf_4
xtree3 tree3  tree2  vdd 0  sg13g2_buf_4
xtree4 tree4  tree3  vdd 0  sg13g2_buf_4

* leaves, eight flip-flop clock pins and 100 um each
xleaf0 leaf0  tree4  vdd 0  sg13g2_buf_4
xleaf1 leaf1  tree4  vdd 0  sg13g2_buf_4
xleaf2 leaf2  tree4  vdd 0  sg13g2_buf_4
xleaf3 leaf3  tree4  vdd 0  sg13g2_buf_4
cwleaf0 leaf0 0  36f
cwleaf1 leaf1 0  36f
cwleaf2 leaf2 0  36f
cwleaf3 leaf3 0  36f

.tran 2p 8n
.meas tran tree_delay trig v(ck312) val={vdd/2} rise=2 targ v(leaf0) val={vdd/2} rise=2
.end
