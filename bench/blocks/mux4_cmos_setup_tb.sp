mux4_cmos_setup_tb  capture window of the 4:1 cells and divider-to-cell clock delay
* ------------------------------------------------------------------
* mux4_cmos_setup_tb.sp  4:1 capture window on the ck312 row
* ------------------------------------------------------------------
.include ../../ip/cml_to_cmos.sp
.include ../../ip/cmos_divider.sp
.include ../../ip/mux4_cmos.sp
.include ../../ip/cmos_to_cml.sp
.inc sg13g2_stdcell.spice
.option warn=1 noinit
.param lag=6n

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vcc   vcc  0  {vcc}
vdd   vdd  0  {vdd}
vddm  vddm 0  {vdd}
vccc  vccc 0  {vcc}
ibn   vcc  vbn  100u
xmbn  vbn  vbn  0  0  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ------------------------------------------------------------------
* clocks
* ------------------------------------------------------------------
vsp   sp   0  pwl(0 {vcc-0.15} 12.5p {vcc} 387.5p {vcc} 412.5p {vcc-0.3} 787.5p {vcc-0.3} 800p {vcc-0.15}) r=0
vsn   sn   0  pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 387.5p {vcc-0.3} 412.5p {vcc} 787.5p {vcc} 800p {vcc-0.15}) r=0
rsp   sp   ckp  50
rsn   sn   ckn  50
cwcp  ckp  0  24f
cwcn  ckn  0  24f
xconv ckp ckn ck ckb vcc vdd 0 vbn  cml_to_cmos
.nodeset v(xconv.x)=0.6 v(xconv.d1)=0.6 v(xconv.y)=0.6 v(xconv.d2)=0.6

vrs   rsin 0  pwl(0 0  3.1n 0  3.15n {vdd})
xrsi  rst  rsin vdd 0  sg13g2_inv_1
xdiv  ck rst ck625 ck312 ck156 vdd 0  cmos_divider
cw156 ck156 0  10f

* root of the logic's clock tree
xroot lc   ck312 vdd 0  sg13g2_buf_4
cwlc  lc   0  20f

* ------------------------------------------------------------------
* row of eight cells
* ------------------------------------------------------------------
* The row is 200 um of Metal3 at the minimum width of 0.2 um and 0.103
* ohm/sq, so 103 ohm and 40 fF, in eight sections with a cell at the end of
* each. The three clocks take the same route.
rw312_0  ck312    ck312_0  12.9
rw312_1  ck312_0  ck312_1  12.9
rw312_2  ck312_1  ck312_2  12.9
rw312_3  ck312_2  ck312_3  12.9
rw312_4  ck312_3  ck312_4  12.9
rw312_5  ck312_4  ck312_5  12.9
rw312_6  ck312_5  ck312_6  12.9
rw312_7  ck312_6  ck312_7  12.9
cw312_0  ck312_0  0  5f
cw312_1  ck312_1  0  5f
cw312_2  ck312_2  0  5f
cw312_3  ck312_3  0  5f
cw312_4  ck312_4  0  5f
cw312_5  ck312_5  0  5f
cw312_6  ck312_6  0  5f
cw312_7  ck312_7  0  5f

rw625_0  ck625    ck625_0  12.9
rw625_1  ck625_0  ck625_1  12.9
rw625_2  ck625_1  ck625_2  12.9
rw625_3  ck625_2  ck625_3  12.9
rw625_4  ck625_3  ck625_4  12.9
rw625_5  ck625_4  ck625_5  12.9
rw625_6  ck625_5  ck625_6  12.9
rw625_7  ck625_6  ck625_7  12.9
cw625_0  ck625_0  0  5f
cw625_1  ck625_1  0  5f
cw625_2  ck625_2  0  5f
cw625_3  ck625_3  0  5f
cw625_4  ck625_4  0  5f
cw625_5  ck625_5  0  5f
cw625_6  ck625_6  0  5f
cw625_7  ck625_7  0  5f

rw1g25_0  ck       ck1g25_0  12.9
rw1g25_1  ck1g25_0 ck1g25_1  12.9
rw1g25_2  ck1g25_1 ck1g25_2  12.9
rw1g25_3  ck1g25_2 ck1g25_3  12.9
rw1g25_4  ck1g25_3 ck1g25_4  12.9
rw1g25_5  ck1g25_4 ck1g25_5  12.9
rw1g25_6  ck1g25_5 ck1g25_6  12.9
rw1g25_7  ck1g25_6 ck1g25_7  12.9
cw1g25_0  ck1g25_0 0  5f
cw1g25_1  ck1g25_1 0  5f
cw1g25_2  ck1g25_2 0  5f
cw1g25_3  ck1g25_3 0  5f
cw1g25_4  ck1g25_4 0  5f
cw1g25_5  ck1g25_5 0  5f
cw1g25_6  ck1g25_6 0  5f
cw1g25_7  ck1g25_7 0  5f

* cells, cell c on data nets d(4c) to d(4c+3)
xcell0  d0  d1  d2  d3   ck312_0 ck625_0 ck1g25_0  q0 qb0  vddm 0  mux4_cmos
xcell1  d4  d5  d6  d7   ck312_1 ck625_1 ck1g25_1  q1 qb1  vddm 0  mux4_cmos
xcell2  d8  d9  d10 d11  ck312_2 ck625_2 ck1g25_2  q2 qb2  vddm 0  mux4_cmos
xcell3  d12 d13 d14 d15  ck312_3 ck625_3 ck1g25_3  q3 qb3  vddm 0  mux4_cmos
xcell4  d16 d17 d18 d19  ck312_4 ck625_4 ck1g25_4  q4 qb4  vddm 0  mux4_cmos
xcell5  d20 d21 d22 d23  ck312_5 ck625_5 ck1g25_5  q5 qb5  vddm 0  mux4_cmos
xcell6  d24 d25 d26 d27  ck312_6 ck625_6 ck1g25_6  q6 qb6  vddm 0  mux4_cmos
xcell7  d28 d29 d30 d31  ck312_7 ck625_7 ck1g25_7  q7 qb7  vddm 0  mux4_cmos

* converters
* The ser2 input behind each converter is left out. It cannot reach the
* capture, and ser2 leaves the deck without an operating point.
xconv0  q0 qb0  qp0 qn0  vccc vdd 0 vbn  cmos_to_cml
xconv1  q1 qb1  qp1 qn1  vccc vdd 0 vbn  cmos_to_cml
xconv2  q2 qb2  qp2 qn2  vccc vdd 0 vbn  cmos_to_cml
xconv3  q3 qb3  qp3 qn3  vccc vdd 0 vbn  cmos_to_cml
xconv4  q4 qb4  qp4 qn4  vccc vdd 0 vbn  cmos_to_cml
xconv5  q5 qb5  qp5 qn5  vccc vdd 0 vbn  cmos_to_cml
xconv6  q6 qb6  qp6 qn6  vccc vdd 0 vbn  cmos_to_cml
xconv7  q7 qb7  qp7 qn7  vccc vdd 0 vbn  cmos_to_cml
cwq0   q0  0  4f
cwqb0  qb0 0  4f
cwq1   q1  0  4f
cwqb1  qb1 0  4f
cwq2   q2  0  4f
cwqb2  qb2 0  4f
cwq3   q3  0  4f
cwqb3  qb3 0  4f
cwq4   q4  0  4f
cwqb4  qb4 0  4f
cwq5   q5  0  4f
cwqb5  qb5 0  4f
cwq6   q6  0  4f
cwqb6  qb6 0  4f
cwq7   q7  0  4f
cwqb7  qb7 0  4f
cwqp0  qp0 0  10f
cwqn0  qn0 0  10f
cwqp1  qp1 0  10f
cwqn1  qn1 0  10f
cwqp2  qp2 0  10f
cwqn2  qn2 0  10f
cwqp3  qp3 0  10f
cwqn3  qn3 0  10f
cwqp4  qp4 0  10f
cwqn4  qn4 0  10f
cwqp5  qp5 0  10f
cwqn5  qn5 0  10f
cwqp6  qp6 0  10f
cwqn6  qn6 0  10f
cwqp7  qp7 0  10f
cwqn7  qn7 0  10f

* ------------------------------------------------------------------
* data
* ------------------------------------------------------------------
* Every data net toggles once per ck312 period, d0 and d3 of each cell in
* one sense and d1 and d2 in the other. Without lag, transition k crosses
* at 2 ns + (k - 1) x 3.2 ns + x(k). The first two have x = -1 ns and check
* the bit order. From the third on, x steps by 80 ps every second
* transition from -280 ps, and cell c adds c x 10 ps, so each pin sees both
* senses on a 10 ps grid from -280 ps to +350 ps. The control section sets
* lag so that x(k) lands near the ck312 fall at the cell pin.
.subckt word_driver d0 d1 d2 d3 vdd vss delay=0
vtrue  true  vss  pwl(0 0 970p 0 1030p {vdd} 4170p {vdd} 4230p 0 8090p 0 8150p {vdd}
+ 11290p {vdd} 11350p 0 14570p 0 14630p {vdd} 17770p {vdd} 17830p 0
+ 21050p 0 21110p {vdd} 24250p {vdd} 24310p 0 27530p 0 27590p {vdd}
+ 30730p {vdd} 30790p 0 34010p 0 34070p {vdd} 37210p {vdd} 37270p 0
+ 40490p 0 40550p {vdd} 43690p {vdd} 43750p 0 46970p 0 47030p {vdd}
+ 50170p {vdd} 50230p 0 53450p 0 53510p {vdd} 56650p {vdd} 56710p 0) td={lag+delay}
vinv   inv   vss  pwl(0 {vdd} 970p {vdd} 1030p 0 4170p 0 4230p {vdd} 8090p {vdd} 8150p 0
+ 11290p 0 11350p {vdd} 14570p {vdd} 14630p 0 17770p 0 17830p {vdd}
+ 21050p {vdd} 21110p 0 24250p 0 24310p {vdd} 27530p {vdd} 27590p 0
+ 30730p 0 30790p {vdd} 34010p {vdd} 34070p 0 37210p 0 37270p {vdd}
+ 40490p {vdd} 40550p 0 43690p 0 43750p {vdd} 46970p {vdd} 47030p 0
+ 50170p 0 50230p {vdd} 53450p {vdd} 53510p 0 56650p 0 56710p {vdd}) td={lag+delay}
xb0  d0  true  vdd vss  sg13g2_buf_1
xb1  d1  inv   vdd vss  sg13g2_buf_1
xb2  d2  inv   vdd vss  sg13g2_buf_1
xb3  d3  true  vdd vss  sg13g2_buf_1
cwd0 d0  vss  10f
cwd1 d1  vss  10f
cwd2 d2  vss  10f
cwd3 d3  vss  10f
.ends word_driver

xw0  d0  d1  d2  d3   vdd 0  word_driver delay=0
xw1  d4  d5  d6  d7   vdd 0  word_driver delay=10p
xw2  d8  d9  d10 d11  vdd 0  word_driver delay=20p
xw3  d12 d13 d14 d15  vdd 0  word_driver delay=30p
xw4  d16 d17 d18 d19  vdd 0  word_driver delay=40p
xw5  d20 d21 d22 d23  vdd 0  word_driver delay=50p
xw6  d24 d25 d26 d27  vdd 0  word_driver delay=60p
xw7  d28 d29 d30 d31  vdd 0  word_driver delay=70p

* ------------------------------------------------------------------
* runs and measurements
* ------------------------------------------------------------------
.control
op

* placement of the sweep
* A short run finds the first ck312 fall at cell 0 and the delay from the
* data source to the pin, and moves the data to that fall.
tran 5p 8.6n
let half = v(vdd)[0]/2
meas tran fall_first when v(ck312_0)=$&half fall=1
meas tran pin_first  when v(d0)=$&half cross=1
let lagnew = 6n+fall_first-pin_first-1n
let lag_ns = lagnew*1e9
set lagtext = "$&lagnew"
set lagns = "$&lag_ns"
alterparam lag=$lagtext
reset

* sweep
tran 5p 66.4n
let half = v(vdd)[0]/2
let high = 0.8*v(vdd)[0]
let low  = 0.2*v(vdd)[0]

* divider to far cell, worst of 18 falls
let tck = 0
let k = 1
while k <= 18
  meas tran tdiv  when v(ck312)=$&half fall=$&k
  meas tran tcell when v(ck312_7)=$&half fall=$&k
  if tcell-tdiv > tck
    let tck = tcell-tdiv
  end
  let k = k+1
end
let clock_delay_ps = tck*1e12

* bit order, the first two words
* The word captured at ck312 fall k leaves q with bit p at the ck rise
* 4 k + 8 + p, where it is read.
let order_errors = 0
let k = 1
while k <= 2
  let n = 0
  while n < 32
    let c = floor(n/4)
    let p = n-4*c
    let after = k-2*floor(k/2)
    if p = 1 | p = 2
      let after = 1-after
    end
    let r = 4*k+8+p
    meas tran vq find v(q$&c) when v(ck)=$&half rise=$&r
    if (after = 1 & vq < high) | (after = 0 & vq > low)
      let order_errors = order_errors+1
    end
    let n = n+1
  end
  let k = k+1
end

* capture window of each pin and sense
* A point passes setup when the bit read at q is the new value within 20 %
* of VDD, and hold when it is the old one. The setup limit is the latest
* arrival x below which every point takes the new value, the hold limit the
* earliest x above which every point keeps the old one.
let sweep_errors = 0
let setup_worst = -1e6
let hold_worst  = -1e6
let p = 0
while p < 4
  let setup_pin = -1e6
  let hold_pin  = -1e6
  let sense = 0
  while sense < 2
    let setupx = -1
    let newrun = 1
    let holdx  = 1
    let g = 0
    while g < 8
      let c = 0
      while c < 8
        let flip = sense
        if p = 1 | p = 2
          let flip = 1-sense
        end
        let k = 3+2*g+flip
        let n = 4*c+p
        let after = 1-sense
        let r = 4*k+8+p
        meas tran tpin when v(d$&n)=$&half cross=$&k
        meas tran tclk when v(ck312_$&c)=$&half fall=$&k
        meas tran vq find v(q$&c) when v(ck)=$&half rise=$&r
        let x = tpin-tclk
        let takesnew = (after eq 1 and vq gt high) or (after eq 0 and vq lt low)
        let keepsold = (after eq 1 and vq lt low) or (after eq 0 and vq gt high)
        if newrun = 1 & takesnew = 1
          let setupx = x
        else
          let newrun = 0
        end
        if keepsold = 1
          if holdx > 0.5
            let holdx = x
          end
        else
          let holdx = 1
        end
        if g = 0 & c = 0 & takesnew = 0
          let sweep_errors = sweep_errors+1
        end
        if g = 7 & c = 7 & keepsold = 0
          let sweep_errors = sweep_errors+1
        end
        let c = c+1
      end
      let g = g+1
    end
    let su = -setupx*1e12
    let ho = holdx*1e12
    if sense = 0
      echo "setup_rise_d$&p = $&su"
      echo "hold_rise_d$&p = $&ho"
    else
      echo "setup_fall_d$&p = $&su"
      echo "hold_fall_d$&p = $&ho"
    end
    if su > setup_pin
      let setup_pin = su
    end
    if ho > hold_pin
      let hold_pin = ho
    end
    let sense = sense+1
  end
  echo "setup_d$&p = $&setup_pin"
  echo "hold_d$&p = $&hold_pin"
  if setup_pin > setup_worst
    let setup_worst = setup_pin
  end
  if hold_pin > hold_worst
    let hold_worst = hold_pin
  end
  let p = p+1
end
let setup_ps = setup_worst
let hold_ps  = hold_worst
let output_delay_ps = setup_ps+clock_delay_ps
echo "lag_ns = $lagns"
print clock_delay_ps order_errors sweep_errors setup_ps hold_ps output_delay_ps
if order_errors > 0 | sweep_errors > 0
  echo "Error: bit order or sweep range wrong, figures void"
end
.endc
.end
