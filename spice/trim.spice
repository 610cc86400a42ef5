* ------------------------------------------------------------------------------
* trim.spice               7-bit series-split feedback trim
* ------------------------------------------------------------------------------
* Effective capacitance top-bot is Cs*Con/(Cs+Con+Coff+Cpar), linear in the code
* because every unit is always on one side or the other. The unit of 2.5 fF gives
* 0.127 fF a code, 0.05 % of C1, and code 127 adds 16.1 fF (6.4 % of C1).

.subckt trim vdd vss top bot ref rst t6 t5 t4 t3 t2 t1 t0

* ==============================================================================
* Series capacitor
* ==============================================================================
XCs    top ser cap_cmim w=3.31u l=3.31u    $ 17.0 fF, sets the code step with 2.5 fF units

* series node reset during track; only DC path of ser
XMrst  ser rst ref vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ minimum, strong at VCMI

* ==============================================================================
* Bit switches
* ==============================================================================
* Each bit's units sit on b<i>: to bot through a transmission gate when the bit
* is set, to ref (VCMI) through one NMOS when it is clear. The gates are static.
* Both paths carry signal charge in every amplify and transfer phase, because
* the series node follows C1's plates, so each is sized for a time constant
* under 1 ns with its units. Off units at VCM behind 0.5 um NMOS switches were
* about 100 kOhm at slow and left a settling tail of a few percent of each step.

XI0n   t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ static inverter
XI0p   t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT0n   b0 t0  bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ 2.5 fF, any size settles
XT0p   b0 t0b bot vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XO0    b0 t0b ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XI1n   t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1p   t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT1n   b1 t1  bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1p   b1 t1b bot vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XO1    b1 t1b ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XI2n   t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2p   t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT2n   b2 t2  bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2p   b2 t2b bot vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XO2    b2 t2b ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XI3n   t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3p   t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT3n   b3 t3  bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT3p   b3 t3b bot vdd sg13_lv_pmos w=1u l=0.13u ng=1
XO3    b3 t3b ref vss sg13_lv_nmos w=1u l=0.13u ng=1

XI4n   t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4p   t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT4n   b4 t4  bot vss sg13_lv_nmos w=1u l=0.13u ng=1
XT4p   b4 t4b bot vdd sg13_lv_pmos w=2u l=0.13u ng=1
XO4    b4 t4b ref vss sg13_lv_nmos w=1u l=0.13u ng=1

XI5n   t5b t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI5p   t5b t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT5n   b5 t5  bot vss sg13_lv_nmos w=2u l=0.13u ng=1      $ 80 fF, under 1 ns at mid-rail, slow_cold
XT5p   b5 t5b bot vdd sg13_lv_pmos w=4u l=0.13u ng=1
XO5    b5 t5b ref vss sg13_lv_nmos w=2u l=0.13u ng=1      $ 80 fF at 0.30 V

XI6n   t6b t6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI6p   t6b t6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT6n   b6 t6  bot vss sg13_lv_nmos w=4u l=0.13u ng=1      $ 160 fF, under 1 ns at mid-rail, slow_cold
XT6p   b6 t6b bot vdd sg13_lv_pmos w=8u l=0.13u ng=1
XO6    b6 t6b ref vss sg13_lv_nmos w=2u l=0.13u ng=1      $ the off branch sets the settling tail

* ==============================================================================
* Unit array
* ==============================================================================
* 127 units of 2.5 fF, each its own instance for mismatch.
XU0_00  ser b0 cap_cmim w=1.24u l=1.24u
XU1_00  ser b1 cap_cmim w=1.24u l=1.24u
XU1_01  ser b1 cap_cmim w=1.24u l=1.24u
XU2_00  ser b2 cap_cmim w=1.24u l=1.24u
XU2_01  ser b2 cap_cmim w=1.24u l=1.24u
XU2_02  ser b2 cap_cmim w=1.24u l=1.24u
XU2_03  ser b2 cap_cmim w=1.24u l=1.24u
XU3_00  ser b3 cap_cmim w=1.24u l=1.24u
XU3_01  ser b3 cap_cmim w=1.24u l=1.24u
XU3_02  ser b3 cap_cmim w=1.24u l=1.24u
XU3_03  ser b3 cap_cmim w=1.24u l=1.24u
XU3_04  ser b3 cap_cmim w=1.24u l=1.24u
XU3_05  ser b3 cap_cmim w=1.24u l=1.24u
XU3_06  ser b3 cap_cmim w=1.24u l=1.24u
XU3_07  ser b3 cap_cmim w=1.24u l=1.24u
XU4_00  ser b4 cap_cmim w=1.24u l=1.24u
XU4_01  ser b4 cap_cmim w=1.24u l=1.24u
XU4_02  ser b4 cap_cmim w=1.24u l=1.24u
XU4_03  ser b4 cap_cmim w=1.24u l=1.24u
XU4_04  ser b4 cap_cmim w=1.24u l=1.24u
XU4_05  ser b4 cap_cmim w=1.24u l=1.24u
XU4_06  ser b4 cap_cmim w=1.24u l=1.24u
XU4_07  ser b4 cap_cmim w=1.24u l=1.24u
XU4_08  ser b4 cap_cmim w=1.24u l=1.24u
XU4_09  ser b4 cap_cmim w=1.24u l=1.24u
XU4_10  ser b4 cap_cmim w=1.24u l=1.24u
XU4_11  ser b4 cap_cmim w=1.24u l=1.24u
XU4_12  ser b4 cap_cmim w=1.24u l=1.24u
XU4_13  ser b4 cap_cmim w=1.24u l=1.24u
XU4_14  ser b4 cap_cmim w=1.24u l=1.24u
XU4_15  ser b4 cap_cmim w=1.24u l=1.24u
XU5_00  ser b5 cap_cmim w=1.24u l=1.24u
XU5_01  ser b5 cap_cmim w=1.24u l=1.24u
XU5_02  ser b5 cap_cmim w=1.24u l=1.24u
XU5_03  ser b5 cap_cmim w=1.24u l=1.24u
XU5_04  ser b5 cap_cmim w=1.24u l=1.24u
XU5_05  ser b5 cap_cmim w=1.24u l=1.24u
XU5_06  ser b5 cap_cmim w=1.24u l=1.24u
XU5_07  ser b5 cap_cmim w=1.24u l=1.24u
XU5_08  ser b5 cap_cmim w=1.24u l=1.24u
XU5_09  ser b5 cap_cmim w=1.24u l=1.24u
XU5_10  ser b5 cap_cmim w=1.24u l=1.24u
XU5_11  ser b5 cap_cmim w=1.24u l=1.24u
XU5_12  ser b5 cap_cmim w=1.24u l=1.24u
XU5_13  ser b5 cap_cmim w=1.24u l=1.24u
XU5_14  ser b5 cap_cmim w=1.24u l=1.24u
XU5_15  ser b5 cap_cmim w=1.24u l=1.24u
XU5_16  ser b5 cap_cmim w=1.24u l=1.24u
XU5_17  ser b5 cap_cmim w=1.24u l=1.24u
XU5_18  ser b5 cap_cmim w=1.24u l=1.24u
XU5_19  ser b5 cap_cmim w=1.24u l=1.24u
XU5_20  ser b5 cap_cmim w=1.24u l=1.24u
XU5_21  ser b5 cap_cmim w=1.24u l=1.24u
XU5_22  ser b5 cap_cmim w=1.24u l=1.24u
XU5_23  ser b5 cap_cmim w=1.24u l=1.24u
XU5_24  ser b5 cap_cmim w=1.24u l=1.24u
XU5_25  ser b5 cap_cmim w=1.24u l=1.24u
XU5_26  ser b5 cap_cmim w=1.24u l=1.24u
XU5_27  ser b5 cap_cmim w=1.24u l=1.24u
XU5_28  ser b5 cap_cmim w=1.24u l=1.24u
XU5_29  ser b5 cap_cmim w=1.24u l=1.24u
XU5_30  ser b5 cap_cmim w=1.24u l=1.24u
XU5_31  ser b5 cap_cmim w=1.24u l=1.24u
XU6_00  ser b6 cap_cmim w=1.24u l=1.24u
XU6_01  ser b6 cap_cmim w=1.24u l=1.24u
XU6_02  ser b6 cap_cmim w=1.24u l=1.24u
XU6_03  ser b6 cap_cmim w=1.24u l=1.24u
XU6_04  ser b6 cap_cmim w=1.24u l=1.24u
XU6_05  ser b6 cap_cmim w=1.24u l=1.24u
XU6_06  ser b6 cap_cmim w=1.24u l=1.24u
XU6_07  ser b6 cap_cmim w=1.24u l=1.24u
XU6_08  ser b6 cap_cmim w=1.24u l=1.24u
XU6_09  ser b6 cap_cmim w=1.24u l=1.24u
XU6_10  ser b6 cap_cmim w=1.24u l=1.24u
XU6_11  ser b6 cap_cmim w=1.24u l=1.24u
XU6_12  ser b6 cap_cmim w=1.24u l=1.24u
XU6_13  ser b6 cap_cmim w=1.24u l=1.24u
XU6_14  ser b6 cap_cmim w=1.24u l=1.24u
XU6_15  ser b6 cap_cmim w=1.24u l=1.24u
XU6_16  ser b6 cap_cmim w=1.24u l=1.24u
XU6_17  ser b6 cap_cmim w=1.24u l=1.24u
XU6_18  ser b6 cap_cmim w=1.24u l=1.24u
XU6_19  ser b6 cap_cmim w=1.24u l=1.24u
XU6_20  ser b6 cap_cmim w=1.24u l=1.24u
XU6_21  ser b6 cap_cmim w=1.24u l=1.24u
XU6_22  ser b6 cap_cmim w=1.24u l=1.24u
XU6_23  ser b6 cap_cmim w=1.24u l=1.24u
XU6_24  ser b6 cap_cmim w=1.24u l=1.24u
XU6_25  ser b6 cap_cmim w=1.24u l=1.24u
XU6_26  ser b6 cap_cmim w=1.24u l=1.24u
XU6_27  ser b6 cap_cmim w=1.24u l=1.24u
XU6_28  ser b6 cap_cmim w=1.24u l=1.24u
XU6_29  ser b6 cap_cmim w=1.24u l=1.24u
XU6_30  ser b6 cap_cmim w=1.24u l=1.24u
XU6_31  ser b6 cap_cmim w=1.24u l=1.24u
XU6_32  ser b6 cap_cmim w=1.24u l=1.24u
XU6_33  ser b6 cap_cmim w=1.24u l=1.24u
XU6_34  ser b6 cap_cmim w=1.24u l=1.24u
XU6_35  ser b6 cap_cmim w=1.24u l=1.24u
XU6_36  ser b6 cap_cmim w=1.24u l=1.24u
XU6_37  ser b6 cap_cmim w=1.24u l=1.24u
XU6_38  ser b6 cap_cmim w=1.24u l=1.24u
XU6_39  ser b6 cap_cmim w=1.24u l=1.24u
XU6_40  ser b6 cap_cmim w=1.24u l=1.24u
XU6_41  ser b6 cap_cmim w=1.24u l=1.24u
XU6_42  ser b6 cap_cmim w=1.24u l=1.24u
XU6_43  ser b6 cap_cmim w=1.24u l=1.24u
XU6_44  ser b6 cap_cmim w=1.24u l=1.24u
XU6_45  ser b6 cap_cmim w=1.24u l=1.24u
XU6_46  ser b6 cap_cmim w=1.24u l=1.24u
XU6_47  ser b6 cap_cmim w=1.24u l=1.24u
XU6_48  ser b6 cap_cmim w=1.24u l=1.24u
XU6_49  ser b6 cap_cmim w=1.24u l=1.24u
XU6_50  ser b6 cap_cmim w=1.24u l=1.24u
XU6_51  ser b6 cap_cmim w=1.24u l=1.24u
XU6_52  ser b6 cap_cmim w=1.24u l=1.24u
XU6_53  ser b6 cap_cmim w=1.24u l=1.24u
XU6_54  ser b6 cap_cmim w=1.24u l=1.24u
XU6_55  ser b6 cap_cmim w=1.24u l=1.24u
XU6_56  ser b6 cap_cmim w=1.24u l=1.24u
XU6_57  ser b6 cap_cmim w=1.24u l=1.24u
XU6_58  ser b6 cap_cmim w=1.24u l=1.24u
XU6_59  ser b6 cap_cmim w=1.24u l=1.24u
XU6_60  ser b6 cap_cmim w=1.24u l=1.24u
XU6_61  ser b6 cap_cmim w=1.24u l=1.24u
XU6_62  ser b6 cap_cmim w=1.24u l=1.24u
XU6_63  ser b6 cap_cmim w=1.24u l=1.24u

* ==============================================================================
* Estimated wire loads
* ==============================================================================
Cwser  ser vss 2f
Cwb6   b6  vss 3f
Cwb5   b5  vss 2f

.ends trim
