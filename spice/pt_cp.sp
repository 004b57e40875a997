* pt_cp charge pump with replica

.subckt pt_cp INC INCB DEC DECB PRESET ICP0 ICP1 VBN VBP VCTRL VDD VSS

* code inverters
Ni0p icp0b ICP0 VDD VDD pmos_lvt l=20n nfin=1 $ static control, minimum size
Ni0n icp0b ICP0 VSS VSS nmos_lvt l=20n nfin=1
Ni1p icp1b ICP1 VDD VDD pmos_lvt l=20n nfin=1
Ni1n icp1b ICP1 VSS VSS nmos_lvt l=20n nfin=1

* sink trim gates
Ntn0a gn0 ICP0 vbnc VSS nmos_lvt l=20n nfin=1 $ passes a static bias, minimum size
Ntn0b gn0 icp0b vbnc VDD pmos_lvt l=20n nfin=1
Ntn0c gn0 icp0b VSS VSS nmos_lvt l=20n nfin=1
Ntn1a gn1 ICP1 vbnc VSS nmos_lvt l=20n nfin=1
Ntn1b gn1 icp1b vbnc VDD pmos_lvt l=20n nfin=1
Ntn1c gn1 icp1b VSS VSS nmos_lvt l=20n nfin=1

* source trim gates
Ntp0a gp0 ICP0 vbpc VSS nmos_lvt l=20n nfin=1 $ passes a static bias, minimum size
Ntp0b gp0 icp0b vbpc VDD pmos_lvt l=20n nfin=1
Ntp0c gp0 ICP0 VDD VDD pmos_lvt l=20n nfin=1
Ntp1a gp1 ICP1 vbpc VSS nmos_lvt l=20n nfin=1
Ntp1b gp1 icp1b vbpc VDD pmos_lvt l=20n nfin=1
Ntp1c gp1 ICP1 VDD VDD pmos_lvt l=20n nfin=1

* tracking reference for the sink currents
* The lock point rises through a band with the input rate while S falls, so the unit current follows VCTRL.
Ngv gd VCTRL sv VSS nmos_sram l=20n nfin=2 $ the kit's highest threshold, so the current starts near 0.4 V and changes most across a band
Rgv sv VSS {6k*rspread} $ degeneration, the current is near (VCTRL - V_GS) / Rgv
Ngp gd gd VDD VDD pmos_lvt l=20n nfin=10 $ about 1 uA a fin, as the mirrors of pt_bias
Ngo vbnc gd VDD VDD pmos_lvt l=20n nfin=7 $ 0.7 of Ngp, with the floor below

* floor of the tracking bias from VBP, a sixth of it at the lock points
* Without it the pump all but stops near VL, and the loop came out of a stopped line still 6 % long at LOCK.
Nfl1 vbnc VBP fl1 VDD pmos_lvt l=20n nfin=1 $ three unit fins in series, about 1.3 uA
Nfl2 fl1 VBP fl2 VDD pmos_lvt l=20n nfin=1
Nfl3 fl2 VBP VDD VDD pmos_lvt l=20n nfin=1
Nc1 vbnc vbnc c1 VSS nmos_lvt l=20n nfin=4 $ copy of the VBN diode of pt_bias
Nc2 c1 vbnc VSS VSS nmos_lvt l=20n nfin=4
Cbnc vbnc VSS {50f*cspread} $ holds vbnc against kickback from the sinks, as Cbn does VBN

* main sink, 14 units, 3 more with ICP0 and 5 more with ICP1
Nsb1 sn vbnc sb VSS nmos_lvt l=20n nfin=28 $ 14 units of the tracking bias, so codes 1 to 3 are 1.21, 1.36 and 1.57 times code 0 at any VCTRL
Nsb2 sb vbnc VSS VSS nmos_lvt l=20n nfin=28
Ns01 sn gn0 s0 VSS nmos_lvt l=20n nfin=6 $ 3 units, the ICP0 step
Ns02 s0 gn0 VSS VSS nmos_lvt l=20n nfin=6
Ns11 sn gn1 s1 VSS nmos_lvt l=20n nfin=10 $ 5 units, the ICP1 step
Ns12 s1 gn1 VSS VSS nmos_lvt l=20n nfin=10

* main source, four fins for each sink fin
Npb spb vbpc VDD VDD pmos_lvt l=20n nfin=112 $ single device near 0.5 uA a fin at the lock points for compliance towards VH, ratio held by the replica loop
Np0 sp0 gp0 VDD VDD pmos_lvt l=20n nfin=24 $ ICP0 leg
Np1 sp1 gp1 VDD VDD pmos_lvt l=20n nfin=40 $ ICP1 leg

* source steering, one switch pair a leg
Nwub VCTRL INCB spb VDD pmos_lvt l=20n nfin=28 $ one fin for 2 uA in every leg and in the replica, so each drops what Nrpw drops
Nwuib vidle INC spb VDD pmos_lvt l=20n nfin=28
Nwu0 VCTRL INCB sp0 VDD pmos_lvt l=20n nfin=6
Nwui0 vidle INC sp0 VDD pmos_lvt l=20n nfin=6
Nwu1 VCTRL INCB sp1 VDD pmos_lvt l=20n nfin=10
Nwui1 vidle INC sp1 VDD pmos_lvt l=20n nfin=10

* sink steering
Nwd VCTRL DEC sn VSS nmos_lvt l=20n nfin=9 $ under 10 uA a fin at the bottom of the window, where the sink has 0.4 V of headroom
Nwdi vidle DECB sn VSS nmos_lvt l=20n nfin=9

* replica branch
Nrp rp vbpc VDD VDD pmos_lvt l=20n nfin=112 $ full copy of Npb, because the replica's own mismatch set most of the static phase error at a seventh of the size
Nrpw rep VSS rp VDD pmos_lvt l=20n nfin=28 $ 2 uA a fin, as in every source leg
Nrnw rep VDD rn VSS nmos_lvt l=20n nfin=7 $ near the density of Nwd at code 01, the sink is not sensitive to its drop
Nrn1 rn vbnc rs VSS nmos_lvt l=20n nfin=28 $ copy of Nsb1 and Nsb2
Nrn2 rs vbnc VSS VSS nmos_lvt l=20n nfin=28

* matching amplifier
Nma1 ma VCTRL mt VSS nmos_slvt l=20n nfin=4 $ slvt pair keeps its tail in saturation at VCTRL = 0.4 V
Nma2 mb rep mt VSS nmos_slvt l=20n nfin=4
Nmt1 mt VBN mts VSS nmos_lvt l=20n nfin=4 $ 2 units, 8 uA tail
Nmt2 mts VBN VSS VSS nmos_lvt l=20n nfin=4
Nla ma ma VDD VDD pmos_slvt l=20n nfin=4 $ slvt load keeps ma above the pair tail at the top of the window
Nlb mb ma VDD VDD pmos_slvt l=20n nfin=4

* source gate driver
Nmc vbpc mb VDD VDD pmos_slvt l=20n nfin=4 $ copy of Nla, so the first stage balances at 4 uA
Nmq1 vbpc VBN mq VSS nmos_lvt l=20n nfin=2 $ 1 unit, swings vbpc to either rail
Nmq2 mq VBN VSS VSS nmos_lvt l=20n nfin=2
Cmc vbpc VDD {2p*cspread} $ dominant pole, far below the poles at mb and rep

* driver boost while PRESET is high
Nkc1 kc presetb VDD VDD pmos_lvt l=20n nfin=16
Nkc2 vbpc mb kc VDD pmos_slvt l=20n nfin=28 $ Nkc2 and Nkq1 are seven times Nmc and Nmq, so the first stage still balances; the extra 28 uA of slew current lets vbpc settle within PRESET from power-up
Nkq1 vbpc VBN kq1 VSS nmos_lvt l=20n nfin=14
Nkq2 kq1 VBN kq2 VSS nmos_lvt l=20n nfin=14
Nkq3 kq2 PRESET VSS VSS nmos_lvt l=20n nfin=16

* idle node buffer
Nba1 ba VCTRL bt VSS nmos_slvt l=20n nfin=4 $ same pair as the matching amplifier
Nba2 vidle vidle bt VSS nmos_slvt l=20n nfin=4
Nbl1 ba ba VDD VDD pmos_slvt l=20n nfin=4 $ slvt load keeps ba above the pair tail at the top of the window
Nbl2 vidle ba VDD VDD pmos_slvt l=20n nfin=4
Nbt1 bt VBN bts VSS nmos_lvt l=20n nfin=4 $ 2 units, 8 uA tail; 32 uA took a third off the static error but lifted the loop bandwidth at 2.4 GHz past 120 MHz
Nbt2 bts VBN VSS VSS nmos_lvt l=20n nfin=4
Cidle vidle VSS {350f*cspread} $ holds vidle while a long pulse takes one current away, because the buffer sources only 8 uA

* preset divider
Npi presetb PRESET VDD VDD pmos_lvt l=20n nfin=2
Nni presetb PRESET VSS VSS nmos_lvt l=20n nfin=2
Npre ph presetb VDD VDD pmos_rvt l=20n nfin=16 $ rvt for leakage at ff_hot
Rph ph VCTRL {1.2k*rspread} $ VCTRL is held near VH, not VDD, so the replica loop keeps its compliance during PRESET; the 1.1 kohm source lifts C_loop from VL within 4 logic cycles at ss_cold
Rpl VCTRL pl {13k*rspread}
Npl pl PRESET VSS VSS nmos_rvt l=20n nfin=2

* loop capacitor
Cloop VCTRL VSS {1p*cspread}

* wire loads
Cw1 icp0b VSS {0.15f*wire}
Cw2 icp1b VSS {0.15f*wire}
Cw3 gn0 VSS {0.15f*wire}
Cw4 gn1 VSS {0.15f*wire}
Cw5 gp0 VSS {0.15f*wire}
Cw6 gp1 VSS {0.15f*wire}
Cw7 sn VSS {0.15f*wire}
Cw8 sb VSS {0.15f*wire}
Cw9 s0 VSS {0.15f*wire}
Cw10 s1 VSS {0.15f*wire}
Cw11 spb VSS {0.15f*wire}
Cw12 sp0 VSS {0.15f*wire}
Cw13 sp1 VSS {0.15f*wire}
Cw14 vbpc VSS {0.15f*wire}
Cw15 vidle VSS {0.15f*wire}
Cw16 rp VSS {0.15f*wire}
Cw17 rep VSS {0.15f*wire}
Cw18 rn VSS {0.15f*wire}
Cw19 rs VSS {0.15f*wire}
Cw20 ma VSS {0.15f*wire}
Cw21 mb VSS {0.15f*wire}
Cw22 mt VSS {0.15f*wire}
Cw23 mts VSS {0.15f*wire}
Cw24 mq VSS {0.15f*wire}
Cw25 ba VSS {0.15f*wire}
Cw26 bt VSS {0.15f*wire}
Cw27 bts VSS {0.15f*wire}
Cw28 presetb VSS {0.15f*wire}
Cw29 VCTRL VSS {0.15f*wire}
Cw30 ph VSS {0.15f*wire}
Cw31 pl VSS {0.15f*wire}
Cw32 kc VSS {0.15f*wire}
Cw33 kq1 VSS {0.15f*wire}
Cw34 kq2 VSS {0.15f*wire}
Cw35 gd VSS {0.15f*wire}
Cw36 sv VSS {0.15f*wire}
Cw37 vbnc VSS {0.15f*wire}
Cw38 c1 VSS {0.15f*wire}
Cw39 fl1 VSS {0.15f*wire}
Cw40 fl2 VSS {0.15f*wire}

.ends pt_cp
