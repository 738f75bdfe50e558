* cmpgate comparator clock gating

.subckt cmpgate clk en_t en_b en_p clk_t clk_b pre_en vdd vss

* clock inverter
XMc_p clkn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; drives the six clocked latch gates
XMc_n clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* latch en_t while the clock is low
XMt1 t_a en_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; input clocked inverter, minimum
XMt2 t_x clk t_a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt3 t_x clkn t_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4 t_b en_t vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt5 t_q t_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; forward inverter
XMt6 t_q t_x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt7 t_c t_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; feedback clocked inverter, holds while the clock is high
XMt8 t_x clkn t_c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt9 t_x clk t_d vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt10 t_d t_q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* gate clk_t
XMt11 t_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; NAND of clock and latched enable
XMt12 t_n t_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt13 t_n clk t_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt14 t_e t_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt15 clk_t t_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; drives both tcmp clock inputs
XMt16 clk_t t_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch en_b while the clock is low
XMb1 b_a en_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; same latch as en_t
XMb2 b_x clk b_a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb3 b_x clkn b_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMb4 b_b en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMb5 b_q b_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb6 b_q b_x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMb7 b_c b_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb8 b_x clkn b_c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb9 b_x clk b_d vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMb10 b_d b_q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* gate clk_b
XMb11 b_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; NAND of clock and latched enable
XMb12 b_n b_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb13 b_n clk b_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb14 b_e b_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb15 clk_b b_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; drives one blatch clock input
XMb16 clk_b b_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* latch en_p while the clock is low
XMp1 p_a en_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; same latch as en_t
XMp2 p_x clk p_a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp3 p_x clkn p_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp4 p_b en_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp5 p_q p_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp6 p_q p_x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp7 p_c p_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp8 p_x clkn p_c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp9 p_x clk p_d vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp10 p_d p_q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* buffer pre_en
XMp11 p_n p_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; two inverters to bpre's enable inverter
XMp12 p_n p_q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp13 pre_en p_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp14 pre_en p_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends cmpgate
