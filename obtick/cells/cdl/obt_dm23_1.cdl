* obt_dm23_1: chainable divide-by-2/3 cell (Vaucher-style), static CMOS.
* Two master-slave flops clocked by the rising edge of CLK:
*   T (FOUT):   T+ = !T & !(M & P)      (divides by 2; a swallowed cycle when M & P)
*   M (MODOUT): M+ = T & MODIN          (high for one CLK period per FOUT period when MODIN is high)
* In a chain, cell k's FOUT clocks cell k+1 and cell k+1's MODOUT is cell k's MODIN; the last
* cell's MODIN is tied high.  N cells divide by 2^N + sum(P_k * 2^(k-1)), k = 1 at the input.
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_dm23_1 FOUT MODOUT CLK MODIN P VDD VSS
*.PININFO CLK:I MODIN:I P:I FOUT:O MODOUT:O VDD:B VSS:B
* clock inverter
MN0 CKB CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP0 CKB CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* --- T flop ---------------------------------------------------------------------------------
* master, transparent while CLK is low: clocked AOI21 TM = !(TS | MODOUT & P)
MPT1 ta CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPT2 tb TS ta VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPT3 TM MODOUT tb VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPT4 TM P tb VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNT1 tc CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNT2 TM TS tc VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNT3 TM MODOUT td VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNT4 td P tc VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master keeper (on while CLK is high): clocked inverter TMB -> TM
MPT5 tk1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPT6 TM TMB tk1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNT5 tk2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNT6 TM TMB tk2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master inverter TM -> TMB
MPT7 TMB TM VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNT7 TMB TM VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave, transparent while CLK is high: clocked inverter TMB -> TS (TS = T)
MPT8 ts1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPT9 TS TMB ts1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNT8 ts2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNT9 TS TMB ts2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave keeper (on while CLK is low): clocked inverter TSB -> TS
MPT10 ts3 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPT11 TS TSB ts3 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNT10 ts4 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNT11 TS TSB ts4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave inverter TS -> TSB
MPT12 TSB TS VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNT12 TSB TS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* output FOUT = T, inverter TSB -> FOUT, 2 fingers
MNF1 FOUT TSB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPF1 FOUT TSB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNF2 FOUT TSB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPF2 FOUT TSB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* --- M flop ---------------------------------------------------------------------------------
* master, transparent while CLK is low: clocked NAND2 MM = !(TS & MODIN)
MPM1 ma CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM2 MM TS ma VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM3 MM MODIN ma VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM1 mb CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM2 mc MODIN mb VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM3 MM TS mc VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master keeper (on while CLK is high): clocked inverter MMB -> MM
MPM5 mk1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM6 MM MMB mk1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM5 mk2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM6 MM MMB mk2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master inverter MM -> MMB
MPM7 MMB MM VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM7 MMB MM VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave, transparent while CLK is high: clocked inverter MMB -> MS (MS = !M)
MPM8 ms1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM9 MS MMB ms1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM8 ms2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM9 MS MMB ms2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave keeper (on while CLK is low): clocked inverter MODOUT -> MS
MPM10 ms3 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM11 MS MODOUT ms3 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM10 ms4 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM11 MS MODOUT ms4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave inverter MS -> MODOUT (= M)
MPM12 MODOUT MS VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM12 MODOUT MS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
.ENDS
