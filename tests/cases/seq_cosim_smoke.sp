* Sequencer through d_cosim, smoke test

* Each output change must come within 1 ns of its CLK edge; CNT = 4, first rising edge at 10 ns.
.include $ROOT/cells/lna_seq_cosim.spice
Vclk clk 0 PULSE(0 1.2 10n 100p 100p 15.525n 31.25n)
Ven en 0 PWL(0 0 100n 0 100.1n 1.2 1200n 1.2 1200.1n 0 1300n 0 1300.1n 1.2)
Vmode mode 0 PWL(0 0 700n 0 700.1n 1.2)
Vbok bias_ok 0 PWL(0 0 200n 0 200.1n 1.2 1200n 1.2 1200.1n 0 1400n 0 1400.1n 1.2)
Vc2 cnt2 0 1.2
Xseq vdd 0 en mode clk 0 cnt2 0 0 bias_ok fc mode_q ready lna_seq
.control
set num_threads=1
tran 50p 1700n
* expected: FC with EN (100.05); BIAS_OK at 200.05 -> edges 228.75, 260 sync, 4 more -> FC falls at
* 385, READY at 416.25; MODE at 700.05 -> 728.75, 760, load at 791.25 (READY falls), FC falls at
* 916.25, READY again at 947.5; EN low at 1200.05; EN at 1300.05 (MODE_Q = 1 at 1385), BIAS_OK at
* 1400.05 -> 1416.25, 1447.5, FC falls at 1572.5, READY at 1603.75
let t_fc1 = -1
let t_fc2 = -1
let t_rdy1 = -1
let t_mq1 = -1
let t_rdy2 = -1
let t_rdy3 = -1
let t_rdy4 = -1
let t_fc3 = -1
let t_rdy5 = -1
let t_fc4 = -1
let t_fc5 = -1
meas tran t_fc1 when v(fc)=0.6 rise=1
meas tran t_fc2 when v(fc)=0.6 fall=1
meas tran t_rdy1 when v(ready)=0.6 rise=1
meas tran t_mq1 when v(mode_q)=0.6 rise=1
meas tran t_rdy2 when v(ready)=0.6 fall=1
meas tran t_rdy3 when v(ready)=0.6 rise=2
meas tran t_rdy4 when v(ready)=0.6 fall=2
meas tran t_fc3 when v(fc)=0.6 rise=3
meas tran t_rdy5 when v(ready)=0.6 rise=3
meas tran t_fc4 when v(fc)=0.6 fall=2
meas tran t_fc5 when v(fc)=0.6 fall=3
let got = vector(11)
let want = vector(11)
let got[0] = t_fc1
let want[0] = 100.05n
let got[1] = t_fc2
let want[1] = 385n
let got[2] = t_rdy1
let want[2] = 416.25n
let got[3] = t_mq1
let want[3] = 791.25n
let got[4] = t_rdy2
let want[4] = 791.25n
let got[5] = t_rdy3
let want[5] = 947.5n
let got[6] = t_rdy4
let want[6] = 1200.05n
let got[7] = t_fc3
let want[7] = 1300.05n
let got[8] = t_rdy5
let want[8] = 1603.75n
let got[9] = t_fc4
let want[9] = 916.25n
let got[10] = t_fc5
let want[10] = 1572.5n
let npass = 0
let nfail = 0
let i = 0
while i < 11
  if got[i] > want[i] and got[i] < want[i] + 1n
    let npass = npass + 1
  else
    let nfail = nfail + 1
    let g = got[i]
    let w = want[i]
    echo "FAIL check $&i: output change at $&g s, expected within 1 ns after $&w s"
  end
  let i = i + 1
end
echo "seq_cosim_smoke: $&npass passed, $&nfail failed"
.endc
.end
