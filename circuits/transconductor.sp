* input transconductor
.subckt transconductor inp inn outp outn vdd vss bias bias_aux mute aux_scale=1

* reference diode
* The diode is cascoded like the sinks, so the sinks copy it at the same drain voltage.
xmb0c bias gsc b0 vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 $ unit of the sink cascodes
xmb0 b0 bias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1 $ unit sink, 10 uA

* start-up
* The reference cascode takes its gate from a level that needs the PMOS bias, which needs the
* reference. From all nodes at 0 V the pin rises instead, and this follower lifts gsc until the
* reference conducts. Running, its gate sits about 0.25 V below its source and it is off.
xmst vdd bias gsc vss sg13_lv_nmos w=1u l=1u ng=1 m=1 $ weak follower

* PMOS bias
xmb1c vp gsc b1 vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmb1 b1 bias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1 $ 10 uA into the PMOS diode stack
xmpd pmid vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ unit of the fold sources
xmpdc vp vpc pmid vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 $ replica of the output cascode
xmb2 vpc bias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 $ 5 uA
xmpa vpc vpc vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 $ weak diode, fold nodes near vdd - 0.3 V

* replica levels
* Each level is the bias current times an rppd, so it holds over corners. The gate level
* gets 45 uA because it alone charges the input couplers at power-up, where 5 uA took 3 us.
xmpx gin vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=9 $ 45 uA
xmpz gsc vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 $ 5 uA
xmr gin gin rx vss sg13_lv_nmos w=18u l=0.3u ng=3 m=1 $ main device at three quarters, same fingers
xrx rx vss vss rppd w=0.5u l=17.3u $ 8.9 kohm, main sources at 0.40 V
xmzr gsc gsc rz vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ sink cascode at one twelfth
xrz rz vss vss rppd w=0.5u l=62u $ 32 kohm, sinks at 0.16 V

* input coupling
xcip gp inp cap_cmim w=79.6u l=79.6u $ 9.5 pF, bottom plate on the pin
xcin gn inn cap_cmim w=79.6u l=79.6u
xrbp gin gp vss rppd w=0.5u l=38.8u $ 20 kohm, corner 0.84 MHz, 0.19 us to settle at power-up
xrbn gin gn vss rppd w=0.5u l=38.8u

* main degenerated pair
* The sources follow the inputs, so the drains fold up to the PMOS side where they have room.
* Each device is split in two halves with their own drains, so that the mute can steer one
* half to the other side.
xmmpa ap gp sp vss sg13_lv_nmos w=12u l=0.3u ng=2 m=1 $ 30 uA, half of the 60 uA device, 2/gm about a tenth of the degeneration
xmmpb hp gp sp vss sg13_lv_nmos w=12u l=0.3u ng=2 m=1 $ steered half
xmmna an gn sn vss sg13_lv_nmos w=12u l=0.3u ng=2 m=1
xmmnb hn gn sn vss sg13_lv_nmos w=12u l=0.3u ng=2 m=1
xrd sp sn vss rppd w=1u l=57.5u $ sets Gm_in together with 2/gm and the auxiliary pair

* cascoded sinks
* A plain sink has about 45 uS of output conductance here, which would shunt the degeneration.
xmscp sp gsc scp vss sg13_lv_nmos w=24u l=0.5u ng=6 m=1
xmscn sn gsc scn vss sg13_lv_nmos w=24u l=0.5u ng=6 m=1
xmsp scp bias vss vss sg13_lv_nmos w=48u l=1u ng=12 m=1 $ 60 uA
xmsn scn bias vss vss sg13_lv_nmos w=48u l=1u ng=12 m=1

* fold sources and output cascodes, crossed so that i_od follows v_id
xmfp fp vp vdd vdd sg13_lv_pmos w=80u l=1u ng=10 m=1 $ 100 uA, 40 uA of it reaches the output
xmfn fn vp vdd vdd sg13_lv_pmos w=80u l=1u ng=10 m=1
xmpcp outn vpc fp vdd sg13_lv_pmos w=40u l=0.5u ng=10 m=1
xmpcn outp vpc fn vdd sg13_lv_pmos w=40u l=0.5u ng=10 m=1

* mute
* While mute is high the steered half of each main device drains into the other side's fold
* node, so each fold node carries half of each side's current and the differential signal
* cancels there. The cascodes, the output sinks and the common mode stay as they are, so node 1
* sees the same output conductance muted or not. A crossed copy of each output cascode did the
* same split at the outputs, but joined outp to outn through two cascodes and took the
* resonator's Q down to 8 at ss_hot while muted.
* The fixed half passes an always-on copy of the same switch, because the switch and its
* node make a pole that delayed the steered half alone and left 29 dB of rejection at tt.
xsph fp mute hp vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1 $ home while mute is low, wide enough that the half keeps its drain headroom at ss_hot
xspx fn muteb hp vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1 $ across while muted
xsnh fn mute hn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
xsnx fp muteb hn vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
xspa fp vss ap vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1 $ always on, the steered half's delay
xsna fn vss an vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
xmib muteb mute vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ mute inverter
xmin muteb mute vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* output sinks
xmocp outp gsc ocp vss sg13_lv_nmos w=16u l=1u ng=4 m=1
xmocn outn gsc ocn vss sg13_lv_nmos w=16u l=1u ng=4 m=1
xmop ocp bias vss vss sg13_lv_nmos w=32u l=1u ng=8 m=1 $ 40 uA
xmon ocn bias vss vss sg13_lv_nmos w=32u l=1u ng=8 m=1

* auxiliary pair
* Its gates see the opposite source node through a cmim divider, so the pair works in its cubic
* region. The main pair's third-order product lags a memoryless compressive term by about 45
* degrees, because the second-order common mode of the source nodes drives their own capacitance.
* The shunt rppd gives the divider about 60 degrees of lead at 80 MHz, so the pair's cubic opposes
* that product. aux_scale multiplies the tail for the tail sweep and is one in the product.
xmad bias_aux bias_aux vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1 $ 10 uA in four fingers
xmt tailx bias_aux vss vss sg13_lv_nmos w=1u l=2u ng=1 m={aux_scale} $ one finger, 2.5 uA tail
* The pair's linear part would pass the input while muted, so its tail opens with the mute.
xmts tail muteb tailx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ 2.5 uA, about 10 mV of drop
xmxa fp ga tail vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1 $ weak inversion, tanh transfer
xmxb fn gb tail vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xcca sn ga cap_cmim w=5.8u l=5.8u $ 50 fF coupling, bottom plate on the aux gate
xccb sp gb cap_cmim w=5.8u l=5.8u
xcpa ga vss cap_cmim w=9.2u l=9.2u $ 127 fF shunt
xcpb gb vss cap_cmim w=9.2u l=9.2u
xrga bias_aux ga vss rppd w=0.5u l=11.5u $ 6 kohm, 60 degrees of lead at 80 MHz
xrgb bias_aux gb vss rppd w=0.5u l=11.5u

* wire loads and cmim bottom plates
cwinp inp vss 95f
cwinn inn vss 95f
cwgp gp vss 5f
cwgn gn vss 5f
cwsp sp vss 5f
cwsn sn vss 5f
cwfp fp vss 5f
cwfn fn vss 5f
cwop outp vss 10f
cwon outn vss 10f
cwga ga vss 4f
cwgb gb vss 4f
cwvp vp vss 10f
cwvpc vpc vss 10f
cwgsc gsc vss 10f
cwgin gin vss 5f
cwhp hp vss 3f
cwhn hn vss 3f
cwap ap vss 3f
cwan an vss 3f
cwmb muteb vss 2f
.ends transconductor
