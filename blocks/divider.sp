* ----------------------------------------------------------------------------
* divider.sp    TSPC divider by 13 to 16
* ----------------------------------------------------------------------------

.subckt divider vdd vss clk rst_n m1 m0 fdiv

* ----------------------------------------------------------------------------
* Reset synchronizer
* ----------------------------------------------------------------------------
* rst_n is sampled on clk so that the prescaler always leaves reset on a
* clock edge. The counter below is released at once and is ready first.

Mp_sync_d    sync_x    rst_n     vdd       vdd  pmos_lvt l=20n nfin=1   $ low-rate input, minimum
Mp_sync_c1   sync_1    clk       sync_x    vdd  pmos_lvt l=20n nfin=1   $ minimum clock load
Mn_sync_d    sync_1    rst_n     vss       vss  nmos_lvt l=20n nfin=1   $ low-rate input, minimum
Mp_sync_c2   sync_2    clk       vdd       vdd  pmos_lvt l=20n nfin=1   $ precharge only
Mn_sync_e    sync_2    sync_1    sync_y    vss  nmos_lvt l=20n nfin=1   $ evaluates within half a 6 GHz cycle
Mn_sync_c2   sync_y    clk       vss       vss  nmos_lvt l=20n nfin=1   $ evaluates within half a 6 GHz cycle
Mp_sync_q    rst_sync  sync_2    vdd       vdd  pmos_lvt l=20n nfin=2   $ drives the two reset gates of stage A
Mn_sync_c3   rst_sync  clk       sync_z    vss  nmos_lvt l=20n nfin=2   $ drives the two reset gates of stage A
Mn_sync_q    sync_z    sync_2    vss       vss  nmos_lvt l=20n nfin=2   $ drives the two reset gates of stage A

* ----------------------------------------------------------------------------
* Prescaler by 2 or 3
* ----------------------------------------------------------------------------
* Two TSPC flip-flops with the gate merged into the first stage:
* A' = NOR(A, B) and B' = A AND mc. With mc low, B stays low and A toggles.

* Stage A, first stage NOR(A, B)
Mp_a_a       a_x1      pre_a     vdd       vdd  pmos_lvt l=20n nfin=2   $ three in series, 2 fins to precharge in 60 ps at ss
Mp_a_b       a_x2      pre_b     a_x1      vdd  pmos_lvt l=20n nfin=2   $ three in series, 2 fins to precharge in 60 ps at ss
Mp_a_c1      a_1       clk       a_x2      vdd  pmos_lvt l=20n nfin=2   $ three in series, 2 fins to precharge in 60 ps at ss
Mn_a_a       a_1       pre_a     vss       vss  nmos_lvt l=20n nfin=1   $ single device to ground, minimum
Mn_a_b       a_1       pre_b     vss       vss  nmos_lvt l=20n nfin=1   $ single device to ground, minimum

* Stage A, second and output stages
Mp_a_c2      a_2       clk       vdd       vdd  pmos_lvt l=20n nfin=1   $ precharge only
Mn_a_e       a_2       a_1       a_y       vss  nmos_lvt l=20n nfin=2   $ fast discharge sets the clk-to-A delay
Mn_a_c2      a_y       clk       vss       vss  nmos_lvt l=20n nfin=2   $ fast discharge sets the clk-to-A delay
Mp_a_r       a_x3      rst_sync  vdd       vdd  pmos_lvt l=20n nfin=3   $ in series with Mp_a_q, 3 fins keep the rise fast
Mp_a_q       pre_a     a_2       a_x3      vdd  pmos_lvt l=20n nfin=3   $ drives the counter clock buffer and mc stage
Mn_a_c3      pre_a     clk       a_z       vss  nmos_lvt l=20n nfin=2   $ drives the counter clock buffer and mc stage
Mn_a_q       a_z       a_2       vss       vss  nmos_lvt l=20n nfin=2   $ drives the counter clock buffer and mc stage
Mn_a_r       pre_a     rst_sync  vss       vss  nmos_lvt l=20n nfin=1   $ holds A low in reset, static

* A inverted for stage B
Mp_a_inv     pre_a_n   pre_a     vdd       vdd  pmos_lvt l=20n nfin=1   $ drives one NOR input
Mn_a_inv     pre_a_n   pre_a     vss       vss  nmos_lvt l=20n nfin=1   $ drives one NOR input

* Stage B, first stage NOR(not A, not mc)
Mp_b_a       b_x1      pre_a_n   vdd       vdd  pmos_lvt l=20n nfin=2   $ three in series, as in stage A
Mp_b_m       b_x2      mc_n      b_x1      vdd  pmos_lvt l=20n nfin=2   $ three in series, as in stage A
Mp_b_c1      b_1       clk       b_x2      vdd  pmos_lvt l=20n nfin=2   $ three in series, as in stage A
Mn_b_a       b_1       pre_a_n   vss       vss  nmos_lvt l=20n nfin=1   $ single device to ground, minimum
Mn_b_m       b_1       mc_n      vss       vss  nmos_lvt l=20n nfin=1   $ single device to ground, minimum

* Stage B, second and output stages
Mp_b_c2      b_2       clk       vdd       vdd  pmos_lvt l=20n nfin=1   $ precharge only
Mn_b_e       b_2       b_1       b_y       vss  nmos_lvt l=20n nfin=2   $ as in stage A
Mn_b_c2      b_y       clk       vss       vss  nmos_lvt l=20n nfin=2   $ as in stage A
Mp_b_q       pre_b     b_2       vdd       vdd  pmos_lvt l=20n nfin=1   $ drives two gates of stage A only
Mn_b_c3      pre_b     clk       b_z       vss  nmos_lvt l=20n nfin=1   $ drives two gates of stage A only
Mn_b_q       b_z       b_2       vss       vss  nmos_lvt l=20n nfin=1   $ drives two gates of stage A only

* ----------------------------------------------------------------------------
* Modulus register
* ----------------------------------------------------------------------------
* Clocked by A, so mc is settled one clk cycle after the rising edge of A,
* the only edge at which stage B reads it. Its reset state never matters.

Mp_m_d       m_x       mod_next  vdd       vdd  pmos_lvt l=20n nfin=1   $ low-rate input, minimum
Mp_m_c1      m_1       pre_a     m_x       vdd  pmos_lvt l=20n nfin=1   $ minimum load on A
Mn_m_d       m_1       mod_next  vss       vss  nmos_lvt l=20n nfin=1   $ low-rate input, minimum
Mp_m_c2      m_2       pre_a     vdd       vdd  pmos_lvt l=20n nfin=1   $ precharge only
Mn_m_e       m_2       m_1       m_y       vss  nmos_lvt l=20n nfin=1   $ A is high for a whole clk cycle
Mn_m_c2      m_y       pre_a     vss       vss  nmos_lvt l=20n nfin=1   $ A is high for a whole clk cycle
Mp_m_q       mc_n      m_2       vdd       vdd  pmos_lvt l=20n nfin=1   $ drives two gates of stage B only
Mn_m_c3      mc_n      pre_a     m_z       vss  nmos_lvt l=20n nfin=1   $ drives two gates of stage B only
Mn_m_q       m_z       m_2       vss       vss  nmos_lvt l=20n nfin=1   $ drives two gates of stage B only

* ----------------------------------------------------------------------------
* Counter clock buffer
* ----------------------------------------------------------------------------

Mp_ck1       count_ck_n pre_a    vdd       vdd  pmos_lvt l=20n nfin=1   $ fan-out of 2 to the next inverter
Mn_ck1       count_ck_n pre_a    vss       vss  nmos_lvt l=20n nfin=1   $ fan-out of 2 to the next inverter
Mp_ck2       count_ck  count_ck_n vdd      vdd  pmos_lvt l=20n nfin=2   $ nine clock gates of the counter
Mn_ck2       count_ck  count_ck_n vss      vss  nmos_lvt l=20n nfin=2   $ nine clock gates of the counter

* ----------------------------------------------------------------------------
* Johnson counter by 6
* ----------------------------------------------------------------------------
* Inverting TSPC stages with a static reset on the output. States q0 q1 q2
* run 000 100 110 111 011 001, and fdiv is q0. The counter leaves reset as
* soon as rst_n rises, a clk cycle before the prescaler.

Mp_rst_inv   rst_n_inv  rst_n     vdd       vdd  pmos_lvt l=20n nfin=1   $ low-rate input, minimum
Mn_rst_inv   rst_n_inv  rst_n     vss       vss  nmos_lvt l=20n nfin=1   $ low-rate input, minimum

* Stage q0, q0' = not q2
Mp_q0_d    q0_x     q2        vdd       vdd  pmos_lvt l=20n nfin=1   $ 3 GHz at most here, minimum
Mp_q0_c1   q0_1     count_ck  q0_x    vdd  pmos_lvt l=20n nfin=1   $ minimum clock load
Mn_q0_d    q0_1     q2        vss       vss  nmos_lvt l=20n nfin=1   $ minimum
Mp_q0_c2   q0_2     count_ck  vdd       vdd  pmos_lvt l=20n nfin=1   $ precharge only
Mn_q0_e    q0_2     q0_1    q0_y    vss  nmos_lvt l=20n nfin=2   $ fast discharge keeps the output dip small
Mn_q0_c2   q0_y     count_ck  vss       vss  nmos_lvt l=20n nfin=2   $ fast discharge keeps the output dip small
Mp_q0_r    q0_x3    rst_n_inv vdd       vdd  pmos_lvt l=20n nfin=2   $ in series with Mp_q0_q
Mp_q0_q    q0       q0_2    q0_x3   vdd  pmos_lvt l=20n nfin=2   $ drives an inverter and the decode
Mn_q0_c3   q0       count_ck  q0_z    vss  nmos_lvt l=20n nfin=1   $ weak pull-down, small dip while q0_2 falls
Mn_q0_q    q0_z     q0_2    vss       vss  nmos_lvt l=20n nfin=1   $ weak pull-down, small dip while q0_2 falls
Mn_q0_r    q0       rst_n_inv vss       vss  nmos_lvt l=20n nfin=1   $ holds q0 low in reset, static
Mp_q0_inv  q0_n     q0      vdd       vdd  pmos_lvt l=20n nfin=1   $ minimum
Mn_q0_inv  q0_n     q0      vss       vss  nmos_lvt l=20n nfin=1   $ minimum

* Stage q1, q1' = not q0_n
Mp_q1_d    q1_x     q0_n      vdd       vdd  pmos_lvt l=20n nfin=1   $ 3 GHz at most here, minimum
Mp_q1_c1   q1_1     count_ck  q1_x    vdd  pmos_lvt l=20n nfin=1   $ minimum clock load
Mn_q1_d    q1_1     q0_n      vss       vss  nmos_lvt l=20n nfin=1   $ minimum
Mp_q1_c2   q1_2     count_ck  vdd       vdd  pmos_lvt l=20n nfin=1   $ precharge only
Mn_q1_e    q1_2     q1_1    q1_y    vss  nmos_lvt l=20n nfin=2   $ fast discharge keeps the output dip small
Mn_q1_c2   q1_y     count_ck  vss       vss  nmos_lvt l=20n nfin=2   $ fast discharge keeps the output dip small
Mp_q1_r    q1_x3    rst_n_inv vdd       vdd  pmos_lvt l=20n nfin=2   $ in series with Mp_q1_q
Mp_q1_q    q1       q1_2    q1_x3   vdd  pmos_lvt l=20n nfin=2   $ drives an inverter and the decode
Mn_q1_c3   q1       count_ck  q1_z    vss  nmos_lvt l=20n nfin=1   $ weak pull-down, small dip while q1_2 falls
Mn_q1_q    q1_z     q1_2    vss       vss  nmos_lvt l=20n nfin=1   $ weak pull-down, small dip while q1_2 falls
Mn_q1_r    q1       rst_n_inv vss       vss  nmos_lvt l=20n nfin=1   $ holds q1 low in reset, static
Mp_q1_inv  q1_n     q1      vdd       vdd  pmos_lvt l=20n nfin=1   $ minimum
Mn_q1_inv  q1_n     q1      vss       vss  nmos_lvt l=20n nfin=1   $ minimum

* Stage q2, q2' = not q1_n
Mp_q2_d    q2_x     q1_n      vdd       vdd  pmos_lvt l=20n nfin=1   $ 3 GHz at most here, minimum
Mp_q2_c1   q2_1     count_ck  q2_x    vdd  pmos_lvt l=20n nfin=1   $ minimum clock load
Mn_q2_d    q2_1     q1_n      vss       vss  nmos_lvt l=20n nfin=1   $ minimum
Mp_q2_c2   q2_2     count_ck  vdd       vdd  pmos_lvt l=20n nfin=1   $ precharge only
Mn_q2_e    q2_2     q2_1    q2_y    vss  nmos_lvt l=20n nfin=2   $ fast discharge keeps the output dip small
Mn_q2_c2   q2_y     count_ck  vss       vss  nmos_lvt l=20n nfin=2   $ fast discharge keeps the output dip small
Mp_q2_r    q2_x3    rst_n_inv vdd       vdd  pmos_lvt l=20n nfin=2   $ in series with Mp_q2_q
Mp_q2_q    q2       q2_2    q2_x3   vdd  pmos_lvt l=20n nfin=2   $ drives an inverter and the decode
Mn_q2_c3   q2       count_ck  q2_z    vss  nmos_lvt l=20n nfin=1   $ weak pull-down, small dip while q2_2 falls
Mn_q2_q    q2_z     q2_2    vss       vss  nmos_lvt l=20n nfin=1   $ weak pull-down, small dip while q2_2 falls
Mn_q2_r    q2       rst_n_inv vss       vss  nmos_lvt l=20n nfin=1   $ holds q2 low in reset, static
Mp_q2_inv  q2_n     q2      vdd       vdd  pmos_lvt l=20n nfin=1   $ minimum
Mn_q2_inv  q2_n     q2      vss       vss  nmos_lvt l=20n nfin=1   $ minimum

* ----------------------------------------------------------------------------
* Modulus decode
* ----------------------------------------------------------------------------
* mc is high in 1 + 2*m1 + m0 of the six states, which adds that many clk
* cycles to 12:
*   m1 m0 = 00   state 000
*   m1 m0 = 01   states 000 100
*   m1 m0 = 10   states 000 100 110
*   m1 m0 = 11   states 000 100 110 111

* mc, term by term, with the static m0 inverted once
*   term_a     = not (q1 or (m0_n and q0))   = q1_n and (m0 or q0_n)
*   term_b_n   = not (q2_n and (m1 or term_a))
*   term_c_n   = not (m1 and m0 and q0)
*   mod_next   = not (term_b_n and term_c_n)

Mp_m0_inv  m0_n      m0        vdd       vdd  pmos_lvt l=20n nfin=1   $ static input, minimum
Mn_m0_inv  m0_n      m0        vss       vss  nmos_lvt l=20n nfin=1   $ static input, minimum

* AOI21, term_a
Mp_ta_q1   ta_x      q1        vdd       vdd  pmos_lvt l=20n nfin=1   $ a state lasts two clk cycles at least, minimum
Mp_ta_m0   term_a    m0_n      ta_x      vdd  pmos_lvt l=20n nfin=1   $ minimum
Mp_ta_q0   term_a    q0        ta_x      vdd  pmos_lvt l=20n nfin=1   $ minimum
Mn_ta_q1   term_a    q1        vss       vss  nmos_lvt l=20n nfin=1   $ minimum
Mn_ta_q0   term_a    q0        ta_y      vss  nmos_lvt l=20n nfin=1   $ minimum
Mn_ta_m0   ta_y      m0_n      vss       vss  nmos_lvt l=20n nfin=1   $ static input next to the rail

* OAI21, term_b_n
Mp_tb_q2   term_b_n  q2_n      vdd       vdd  pmos_lvt l=20n nfin=1   $ minimum
Mp_tb_m1   tb_x      m1        vdd       vdd  pmos_lvt l=20n nfin=1   $ static input next to the rail
Mp_tb_ta   term_b_n  term_a    tb_x      vdd  pmos_lvt l=20n nfin=1   $ minimum
Mn_tb_q2   term_b_n  q2_n      tb_y      vss  nmos_lvt l=20n nfin=1   $ minimum
Mn_tb_m1   tb_y      m1        vss       vss  nmos_lvt l=20n nfin=1   $ minimum
Mn_tb_ta   tb_y      term_a    vss       vss  nmos_lvt l=20n nfin=1   $ minimum

* NAND3, term_c_n
Mp_tc_m1   term_c_n  m1        vdd       vdd  pmos_lvt l=20n nfin=1   $ minimum
Mp_tc_m0   term_c_n  m0        vdd       vdd  pmos_lvt l=20n nfin=1   $ minimum
Mp_tc_q0   term_c_n  q0        vdd       vdd  pmos_lvt l=20n nfin=1   $ minimum
Mn_tc_q0   term_c_n  q0        tc_x      vss  nmos_lvt l=20n nfin=1   $ three in series, a whole state to settle
Mn_tc_m0   tc_x      m0        tc_y      vss  nmos_lvt l=20n nfin=1   $ three in series, a whole state to settle
Mn_tc_m1   tc_y      m1        vss       vss  nmos_lvt l=20n nfin=1   $ three in series, a whole state to settle

* NAND2, mod_next
Mp_mn_b    mod_next  term_b_n  vdd       vdd  pmos_lvt l=20n nfin=1   $ drives two 1-fin gates of the register
Mp_mn_c    mod_next  term_c_n  vdd       vdd  pmos_lvt l=20n nfin=1   $ drives two 1-fin gates of the register
Mn_mn_b    mod_next  term_b_n  mn_x      vss  nmos_lvt l=20n nfin=1   $ minimum
Mn_mn_c    mn_x      term_c_n  vss       vss  nmos_lvt l=20n nfin=1   $ minimum

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

Mp_fdiv      fdiv       q0_n      vdd       vdd  pmos_lvt l=20n nfin=2   $ two kit clock pins and 1 fF
Mn_fdiv      fdiv       q0_n      vss       vss  nmos_lvt l=20n nfin=2   $ two kit clock pins and 1 fF

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

C_sync_x     sync_x     vss {0.15f*wire_scale}
C_sync_1     sync_1     vss {0.15f*wire_scale}
C_sync_2     sync_2     vss {0.15f*wire_scale}
C_sync_y     sync_y     vss {0.15f*wire_scale}
C_sync_z     sync_z     vss {0.15f*wire_scale}
C_rst_sync   rst_sync   vss {0.15f*wire_scale}
C_a_x1       a_x1       vss {0.15f*wire_scale}
C_a_x2       a_x2       vss {0.15f*wire_scale}
C_a_x3       a_x3       vss {0.15f*wire_scale}
C_a_1        a_1        vss {0.15f*wire_scale}
C_a_2        a_2        vss {0.15f*wire_scale}
C_a_y        a_y        vss {0.15f*wire_scale}
C_a_z        a_z        vss {0.15f*wire_scale}
C_pre_a      pre_a      vss {0.15f*wire_scale}
C_pre_a_n    pre_a_n    vss {0.15f*wire_scale}
C_b_x1       b_x1       vss {0.15f*wire_scale}
C_b_x2       b_x2       vss {0.15f*wire_scale}
C_b_1        b_1        vss {0.15f*wire_scale}
C_b_2        b_2        vss {0.15f*wire_scale}
C_b_y        b_y        vss {0.15f*wire_scale}
C_b_z        b_z        vss {0.15f*wire_scale}
C_pre_b      pre_b      vss {0.15f*wire_scale}
C_m_x        m_x        vss {0.15f*wire_scale}
C_m_1        m_1        vss {0.15f*wire_scale}
C_m_2        m_2        vss {0.15f*wire_scale}
C_m_y        m_y        vss {0.15f*wire_scale}
C_m_z        m_z        vss {0.15f*wire_scale}
C_mc_n       mc_n       vss {0.15f*wire_scale}
C_count_ck_n count_ck_n vss {0.15f*wire_scale}
C_count_ck   count_ck   vss {0.15f*wire_scale}
C_rst_n_inv   rst_n_inv  vss {0.15f*wire_scale}
C_q0_x        q0_x       vss {0.15f*wire_scale}
C_q0_1        q0_1       vss {0.15f*wire_scale}
C_q0_2        q0_2       vss {0.15f*wire_scale}
C_q0_y        q0_y       vss {0.15f*wire_scale}
C_q0_x3       q0_x3      vss {0.15f*wire_scale}
C_q0_z        q0_z       vss {0.15f*wire_scale}
C_q0          q0         vss {0.15f*wire_scale}
C_q0_n        q0_n       vss {0.15f*wire_scale}
C_q1_x        q1_x       vss {0.15f*wire_scale}
C_q1_1        q1_1       vss {0.15f*wire_scale}
C_q1_2        q1_2       vss {0.15f*wire_scale}
C_q1_y        q1_y       vss {0.15f*wire_scale}
C_q1_x3       q1_x3      vss {0.15f*wire_scale}
C_q1_z        q1_z       vss {0.15f*wire_scale}
C_q1          q1         vss {0.15f*wire_scale}
C_q1_n        q1_n       vss {0.15f*wire_scale}
C_q2_x        q2_x       vss {0.15f*wire_scale}
C_q2_1        q2_1       vss {0.15f*wire_scale}
C_q2_2        q2_2       vss {0.15f*wire_scale}
C_q2_y        q2_y       vss {0.15f*wire_scale}
C_q2_x3       q2_x3      vss {0.15f*wire_scale}
C_q2_z        q2_z       vss {0.15f*wire_scale}
C_q2          q2         vss {0.15f*wire_scale}
C_q2_n        q2_n       vss {0.15f*wire_scale}
C_m0_n       m0_n       vss {0.15f*wire_scale}
C_ta_x       ta_x       vss {0.15f*wire_scale}
C_ta_y       ta_y       vss {0.15f*wire_scale}
C_term_a     term_a     vss {0.15f*wire_scale}
C_tb_x       tb_x       vss {0.15f*wire_scale}
C_tb_y       tb_y       vss {0.15f*wire_scale}
C_term_b_n   term_b_n   vss {0.15f*wire_scale}
C_tc_x       tc_x       vss {0.15f*wire_scale}
C_tc_y       tc_y       vss {0.15f*wire_scale}
C_term_c_n   term_c_n   vss {0.15f*wire_scale}
C_mn_x       mn_x       vss {0.15f*wire_scale}
C_mod_next   mod_next   vss {0.15f*wire_scale}

.ends
