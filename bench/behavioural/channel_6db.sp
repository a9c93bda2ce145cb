* ------------------------------------------------------------------
* channel_6db.sp  behavioural stand-in, lossy differential line
* ------------------------------------------------------------------
.subckt channel_6db txp txn rxp rxn vss

* 150 ps line and a single-pole loss near 3 GHz
tlinep  txp     vss      farp    vss      z0=50 td=150p
tlinen  txn     vss      farn    vss      z0=50 td=150p
rlossp  farp    rxp      15
rlossn  farn    rxn      15
closs   rxp     rxn      500f
.ends
