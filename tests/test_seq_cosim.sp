Sequencer in d_cosim, clocked through a walk and back to normal
* ==================================================================================================
* test_seq_cosim.sp   Hand check of the sequencer in d_cosim
* ==================================================================================================

* The deck is run by hand with the typical models, after make build/seq.so. ngspice does not expand
* $ROOT inside the d_cosim model's path, so the deck and the include are first copied with $ROOT
* replaced by the project path.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd=1.0
.csparam vdd={vdd}
.include $ROOT/cells/seq_cosim.sp

* ---- Supply and pins -----------------------------------------------------------------------------
vdd  vdd    0 {vdd}
vtck tck    0 pulse(0 {vdd} 25n 10n 10n 40n 100n)
vtrs trst_n 0 {vdd}
vten ten    0 pwl(0 0 250n 0 260n {vdd} 1560n {vdd} 1570n 0)

* ---- Sequencer -----------------------------------------------------------------------------------
xseq tck trst_n ten
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13
+ ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27
+ seq_cosim vdd={vdd}

* ---- Kit inverter on the input switch line -------------------------------------------------------
xmn insw_b ctl17 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp insw_b ctl17 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

.control
set num_threads=1
tran 1n 1.8u
linearize

* ---- Control word ------------------------------------------------------------------------------
let word = 0 * v(ctl0)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let word = word + (v(ctl$bit) gt vdd / 2) * 2^$bit
end

* Samples sit 40 ns before each TCK crossing, and the last two follow the fall of TEN.
compose sample_ns values 290 390 490 590 690 790 890 990 1090 1190 1290 1390 1490 1550 1620 1700
compose expected  values 132095 12715007 243532801 243532802 243662852 210110472 210374672
+ 160047136 160579648 59932800 61014272 128057856 12715007 243532801 132095 132095

let mismatches = 0
let index = 0
while index < length(sample_ns)
  let row = sample_ns[index]
  let value = word[row]
  let upper = floor(value / 4096)
  let lower = value - 4096 * upper
  echo "ctl at $&row ns, bits 27:12 and 11:0: $&upper $&lower"
  if value ne expected[index]
    let mismatches = mismatches + 1
  end
  let index = index + 1
end
echo "ctl_mismatches = $&mismatches"

meas tran insw_b_normal_v find v(insw_b) at=290n
meas tran insw_b_test_v   find v(insw_b) at=490n
.endc

.end
