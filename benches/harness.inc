* KLU, not the default Sparse 1.3: the same time points, and about a quarter of the factor time on
* the macro's matrix (0 to 460 ns of the function deck at tt: 1491 accepted points and 5678 and
* 5677 iterations, 69.3 s of factoring with Sparse and 18.3 s with KLU)
.options klu

* supply through the package, and the bench's own supply for its buffers, whose ramp
* comes from ramp.inc or ramp_fine.inc
rsupply VDD_SOURCE VDD_PACKAGE 0.5
lsupply VDD_PACKAGE VDD_M 0.5n
rpackage VDD_PACKAGE VDD_M 10
* decoupling, its series resistance damps the package inductance critically
csupply VDD_M VDD_DAMP 200p
rdamp VDD_DAMP 0 3

* stimulus sources into every pin through about 1 kOhm of kit rppd
* a resistor, not a kit buffer, so each input edge costs the simulator one step sequence, not three
xsource_clk SOURCE_CLK CLK 0 rppd w=0.5u l=2u
xsource_ce SOURCE_CE CE 0 rppd w=0.5u l=2u
xsource_we SOURCE_WE WE 0 rppd w=0.5u l=2u
xsource_a0 SOURCE_A0 A0 0 rppd w=0.5u l=2u
xsource_a1 SOURCE_A1 A1 0 rppd w=0.5u l=2u
xsource_a2 SOURCE_A2 A2 0 rppd w=0.5u l=2u
xsource_a3 SOURCE_A3 A3 0 rppd w=0.5u l=2u
xsource_d0 SOURCE_D0 D0 0 rppd w=0.5u l=2u
xsource_d1 SOURCE_D1 D1 0 rppd w=0.5u l=2u
xsource_d2 SOURCE_D2 D2 0 rppd w=0.5u l=2u
xsource_d3 SOURCE_D3 D3 0 rppd w=0.5u l=2u
xsource_d4 SOURCE_D4 D4 0 rppd w=0.5u l=2u
xsource_d5 SOURCE_D5 D5 0 rppd w=0.5u l=2u
xsource_d6 SOURCE_D6 D6 0 rppd w=0.5u l=2u
xsource_d7 SOURCE_D7 D7 0 rppd w=0.5u l=2u
xsource_d8 SOURCE_D8 D8 0 rppd w=0.5u l=2u
xsource_d9 SOURCE_D9 D9 0 rppd w=0.5u l=2u
xsource_d10 SOURCE_D10 D10 0 rppd w=0.5u l=2u
xsource_d11 SOURCE_D11 D11 0 rppd w=0.5u l=2u
xsource_d12 SOURCE_D12 D12 0 rppd w=0.5u l=2u
xsource_d13 SOURCE_D13 D13 0 rppd w=0.5u l=2u
xsource_d14 SOURCE_D14 D14 0 rppd w=0.5u l=2u
xsource_d15 SOURCE_D15 D15 0 rppd w=0.5u l=2u
xsource_sleep SOURCE_SLEEP SLEEP 0 rppd w=0.5u l=2u
xsource_rst_n SOURCE_RST_N RST_N 0 rppd w=0.5u l=2u
xsource_wake0 SOURCE_WAKE0 WAKE0 0 rppd w=0.5u l=2u
xsource_wake1 SOURCE_WAKE1 WAKE1 0 rppd w=0.5u l=2u
xsource_wake2 SOURCE_WAKE2 WAKE2 0 rppd w=0.5u l=2u
xsource_wake3 SOURCE_WAKE3 WAKE3 0 rppd w=0.5u l=2u

* every output loaded by a kit buffer and its wire
xload_q0 LOAD_Q0 Q0 VDD_BENCH 0 sg13g2_buf_1
xwire_q0 Q0 0 cparasitic c=5f
xload_q1 LOAD_Q1 Q1 VDD_BENCH 0 sg13g2_buf_1
xwire_q1 Q1 0 cparasitic c=5f
xload_q2 LOAD_Q2 Q2 VDD_BENCH 0 sg13g2_buf_1
xwire_q2 Q2 0 cparasitic c=5f
xload_q3 LOAD_Q3 Q3 VDD_BENCH 0 sg13g2_buf_1
xwire_q3 Q3 0 cparasitic c=5f
xload_q4 LOAD_Q4 Q4 VDD_BENCH 0 sg13g2_buf_1
xwire_q4 Q4 0 cparasitic c=5f
xload_q5 LOAD_Q5 Q5 VDD_BENCH 0 sg13g2_buf_1
xwire_q5 Q5 0 cparasitic c=5f
xload_q6 LOAD_Q6 Q6 VDD_BENCH 0 sg13g2_buf_1
xwire_q6 Q6 0 cparasitic c=5f
xload_q7 LOAD_Q7 Q7 VDD_BENCH 0 sg13g2_buf_1
xwire_q7 Q7 0 cparasitic c=5f
xload_q8 LOAD_Q8 Q8 VDD_BENCH 0 sg13g2_buf_1
xwire_q8 Q8 0 cparasitic c=5f
xload_q9 LOAD_Q9 Q9 VDD_BENCH 0 sg13g2_buf_1
xwire_q9 Q9 0 cparasitic c=5f
xload_q10 LOAD_Q10 Q10 VDD_BENCH 0 sg13g2_buf_1
xwire_q10 Q10 0 cparasitic c=5f
xload_q11 LOAD_Q11 Q11 VDD_BENCH 0 sg13g2_buf_1
xwire_q11 Q11 0 cparasitic c=5f
xload_q12 LOAD_Q12 Q12 VDD_BENCH 0 sg13g2_buf_1
xwire_q12 Q12 0 cparasitic c=5f
xload_q13 LOAD_Q13 Q13 VDD_BENCH 0 sg13g2_buf_1
xwire_q13 Q13 0 cparasitic c=5f
xload_q14 LOAD_Q14 Q14 VDD_BENCH 0 sg13g2_buf_1
xwire_q14 Q14 0 cparasitic c=5f
xload_q15 LOAD_Q15 Q15 VDD_BENCH 0 sg13g2_buf_1
xwire_q15 Q15 0 cparasitic c=5f
xload_ready LOAD_READY READY VDD_BENCH 0 sg13g2_buf_1
xwire_ready READY 0 cparasitic c=5f
