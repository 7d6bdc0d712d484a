latch logic
.include ../build/netlist/himosc_latch.spice

.param hi={vdd}

* supply
vsupply vdd 0 {vdd}

* drive the inputs with 5 ns edges through 2 kohm
vstop stop_src 0 pwl(0 {hi} 200n {hi} 205n 0 2200n 0 2205n {hi} 2500n {hi} 2505n 0)
venb enb_src 0 pwl(0 {hi} 400n {hi} 405n 0 1600n 0 1605n {hi} 1900n {hi} 1905n 0)
vset s_src 0 pwl(0 0 600n 0 605n {hi} 700n {hi} 705n 0 1000n 0 1005n {hi} 1300n {hi} 1305n 0
+ 1700n 0 1705n {hi} 1800n {hi} 1805n 0 2000n 0 2005n {hi} 2100n {hi} 2105n 0
+ 2300n 0 2305n {hi} 2400n {hi} 2405n 0)
vreset r_src 0 pwl(0 0 800n 0 805n {hi} 900n {hi} 905n 0 1100n 0 1105n {hi} 1200n {hi} 1205n 0
+ 1400n 0 1405n {hi} 1500n {hi} 1505n 0)
rstop stop_src stop 2k
renb enb_src enb 2k
rset s_src s 2k
rreset r_src r 2k

* load q and qb with switch gates, CLK with 50 fF and an inverter
xdut s r enb stop q qb clk vdd 0 himosc_latch
cq q 0 30f
cqb qb 0 30f
cclk clk 0 50f
xinvp clkb clk vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn clkb clk 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cclkb clkb 0 10f

.control
set num_threads=1
save v(vdd) v(s) v(q) v(qb) v(clk) vsupply#branch
tran 0.5n 2700n 0 2n
let half = v(vdd)[0] / 2

* check q, qb and CLK at the end of each step
* Resample on a 0.5 ns grid, so a check time in ns indexes the vector directly.
setplot tran1
linearize v(q) v(qb) v(clk) v(vdd)
let half = v(vdd)[0] / 2
compose check_ns values 150 350 550 790 990 1190 1290 1390 1590 1890 2190 2290 2490 2590
compose expect_q values 0 0 0 1 0 0 1 1 0 0 1 0 0 0
compose expect_qb values 1 1 1 0 1 0 0 0 1 1 0 1 1 1
let latch_steps = length(check_ns)
let latch_errors = 0
let k = 0
while k < latch_steps
  let at_index = check_ns[k] * 2
  let q_bit = v(q)[at_index] gt half
  let qb_bit = v(qb)[at_index] gt half
  let clk_bit = v(clk)[at_index] gt half
  let wrong = abs(q_bit - expect_q[k]) + abs(qb_bit - expect_qb[k]) + abs(clk_bit - expect_q[k])
  if wrong > 0
    let latch_errors = latch_errors + 1
    let at_ns = check_ns[k]
    echo step $&k failed at $&at_ns ns
  end
  let k = k + 1
end
let latch_ok = latch_errors eq 0
print latch_steps latch_errors latch_ok

* measure S to CLK on the first set
setplot tran1
meas tran tpd trig v(s) val=$&half rise=1 targ v(clk) val=$&half rise=1
let tpd_clk_ns = tpd * 1e9

* measure the charge of one set and reset, and the idle current
meas tran cycle_charge integ vsupply#branch from=590n to=990n
meas tran idle avg vsupply#branch from=2600n to=2700n
let cycle_charge_fc = -cycle_charge * 1e15
let idd_idle_na = -idle * 1e9
let idd_100khz_na = cycle_charge_fc * 1e-15 * 1e5 * 1e9 + idd_idle_na
print tpd_clk_ns cycle_charge_fc idd_idle_na idd_100khz_na
.endc
.end
