* ------------------------------------------------------------------
* pads.sp  pad capacitance at both ends of the channel
* ------------------------------------------------------------------

* ==================================================================
* transmit pads
* ==================================================================
* The kit ESD diodes in each pad's esd cell add 49 fF at 0.2 V below
* VCC (channel_esd_cap, tt), so only the rest of the 200 fF is here.
.subckt pad_tx txp txn vss
cpadp  txp  vss  151f
cpadn  txn  vss  151f
.ends

* ==================================================================
* optical module input
* ==================================================================
.subckt far_end rxp rxn vss
cpadp  rxp  vss  200f
cpadn  rxn  vss  200f
rterm  rxp  rxn  100
.ends
