* ------------------------------------------------------------------
* pullup.sp  calibrated rppd pull-up leg, 5-bit code
* ------------------------------------------------------------------
.subckt pullup pad cb0 cb1 cb2 cb3 cb4 vcc scale=1

* stripe geometry
* The copy lengthens each unit stripe instead of narrowing it, and the two end
* contacts, which do not follow the sheet corner, are given back as lend.
* Every switch finger is as wide as the whole copy switch (0.3 um), because
* narrow fingers conduct about 15 % more per width than wide ones.
.param lunit  = 7.75u
.param lend   = 0.278u
.param lstripe = {scale*lunit + (scale-1)*lend}
.param wsw    = {6u/scale}
.param ngsw   = {max(1, floor(20/scale + 0.5))}
.param wfing  = {wsw/ngsw}
.param assw   = {ngsw < 2 ? wsw*0.34u : wfing*(0.68u + (ngsw-2)*0.19u)}
.param adsw   = {ngsw < 2 ? wsw*0.34u : wsw*0.19u}
.param pssw   = {ngsw < 2 ? 2*wsw + 0.68u : 2*(wfing*(ngsw/2 + 1) + 0.68u + (ngsw-2)*0.19u)}
.param pdsw   = {ngsw < 2 ? 2*wsw + 0.68u : wsw + ngsw*0.38u}

* fixed part, never switched
* The leg has no vss port, so the rppd bodies go to vcc, which is the same AC
* ground for the pad.
xrf   vcc  pad  vcc  rppd w=1u   l=4.29u     m={20/scale}   $ 58.6 ohm, 85 % of the leg at tt

* switched units
* One unit is 4.84 kohm at tt, 1 % of the leg. Its PMOS is 16 % of the unit,
* sized for the drift of the whole leg (under 3 % from -20 to 105 C) rather
* than for a share of each unit, to keep the drain capacitance down.
xm0   s0   cb0  vcc  vcc  sg13_hv_pmos w={wsw} l=0.4u ng={ngsw} m=1  as={assw} ad={adsw} ps={pssw} pd={pdsw}
xm1   s1   cb1  vcc  vcc  sg13_hv_pmos w={wsw} l=0.4u ng={ngsw} m=2  as={assw} ad={adsw} ps={pssw} pd={pdsw}
xm2   s2   cb2  vcc  vcc  sg13_hv_pmos w={wsw} l=0.4u ng={ngsw} m=4  as={assw} ad={adsw} ps={pssw} pd={pdsw}
xm3   s3   cb3  vcc  vcc  sg13_hv_pmos w={wsw} l=0.4u ng={ngsw} m=8  as={assw} ad={adsw} ps={pssw} pd={pdsw}
xm4   s4   cb4  vcc  vcc  sg13_hv_pmos w={wsw} l=0.4u ng={ngsw} m=16 as={assw} ad={adsw} ps={pssw} pd={pdsw}
xr0   s0   pad  vcc  rppd w=0.5u l={lstripe}   m=1
xr1   s1   pad  vcc  rppd w=0.5u l={lstripe}   m=2
xr2   s2   pad  vcc  rppd w=0.5u l={lstripe}   m=4
xr3   s3   pad  vcc  rppd w=0.5u l={lstripe}   m=8
xr4   s4   pad  vcc  rppd w=0.5u l={lstripe}   m=16

.ends
