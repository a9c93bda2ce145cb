* ------------------------------------------------------------------
* pads.sp  behavioural stand-in, pads and far-end termination
* ------------------------------------------------------------------
.subckt pad_tx txp txn vss
cpadp   txp     vss      150f
cpadn   txn     vss      150f
.ends

.subckt far_end rxp rxn vss
rterm   rxp     rxn      100
cpadp   rxp     vss      200f
cpadn   rxn     vss      200f
.ends
