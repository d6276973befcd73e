* Switch buffers that stand in for the study's cells in the deck tests
*   Each output is pulled to VDD or VSS through a switch of resistance ron_*
*   that turns at half of VDD, and leak_* draws it toward VSS. BUFBD_X2's
*   island sits halfway between VDD and Y, and each inner node follows the
*   complement of A.
.subckt BUFBD_X2 A Y VDD VSS
sup VDD Y A VSS up_bd
sdown Y VSS VSS A down_bd
rleak Y VSS {leak_bd}
einner inner VSS VDD A 1
rtop VDD island 1g
rbottom island Y 1g
.ends BUFBD_X2
.subckt BUF_X3 A Y VDD VSS
sup VDD Y A VSS up_b3
sdown Y VSS VSS A down_b3
rleak Y VSS {leak_b3}
einner inner VSS VDD A 1
.ends BUF_X3
.subckt BUF_X2 A Y VDD VSS
sup VDD Y A VSS up_b2
sdown Y VSS VSS A down_b2
rleak Y VSS {leak_b2}
einner inner VSS VDD A 1
.ends BUF_X2
.model up_bd sw vt={vdd/2} ron={ron_bd} roff=1e15
.model down_bd sw vt={-vdd/2} ron={ron_bd} roff=1e15
.model up_b3 sw vt={vdd/2} ron={ron_b3} roff=1e15
.model down_b3 sw vt={-vdd/2} ron={ron_b3} roff=1e15
.model up_b2 sw vt={vdd/2} ron={ron_b2} roff=1e15
.model down_b2 sw vt={-vdd/2} ron={ron_b2} roff=1e15
