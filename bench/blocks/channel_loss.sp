ROVEX channel differential loss
* ------------------------------------------------------------------
* channel_loss.sp  differential loss of the channel ladders
* ------------------------------------------------------------------
.include ../../channel/channel_6db.sp
.include ../../channel/channel_2db.sp

* 100 ohm differential ports
vsrcp  srcp  0  dc 0 ac  1
vsrcn  srcn  0  dc 0 ac -1

rsrc6p  srcp  tx6p  50
rsrc6n  srcn  tx6n  50
xline6  tx6p  tx6n  rx6p  rx6n  0  channel_6db
rend6p  rx6p  0  50
rend6n  rx6n  0  50

rsrc2p  srcp  tx2p  50
rsrc2n  srcn  tx2n  50
xline2  tx2p  tx2n  rx2p  rx2n  0  channel_2db
rend2p  rx2p  0  50
rend2n  rx2n  0  50

* differential probes, SDD21 with 1 V launched
ediff6  sdd6  0  rx6p  rx6n  1
ediff2  sdd2  0  rx2p  rx2n  1

.save v(sdd6) v(sdd2)
.ac lin 200 100meg 20g

.meas ac loss_6db_5g   find vdb(sdd6) at=5g
.meas ac loss_2db_5g   find vdb(sdd2) at=5g
.meas ac loss_6db_10g  find vdb(sdd6) at=10g
.meas ac loss_6db_20g  find vdb(sdd6) at=20g
.end
