* steering current dac, magnitude code moves units between the signal and dump tails
* every hbt of the block runs with self-heating off (selft=0). With it, operating points of the whole circuit
* failed to converge at fast_hot. The units, reference and follower share that choice, so their current ratio
* holds, and their junctions run under 8 k above ambient. The extracted dac self-heats, as signoff drops selft.
.subckt dac tail_s tail_d rep m2 m1 m0 ib vcc vddl gnd
xbias ib base base vcc vddl gnd dac_bias
xarray tail_s tail_d rep m2 m1 m0 base vddl gnd dac_array
.ends dac

* reference leg and base line follower
* the reference base has its own pin so that a bench can open the loop there
.subckt dac_bias ib base ref vcc vddl gnd

* reference leg
xqls ib ib cr gnd npn13G2 nx=1 selft=0           ; one vbe of level shift holds the reference near 0.8 V, also while the supply ramps
xqr cr ref er gnd npn13G2 nx=1 selft=0           ; smallest device for 100 uA
xrer er err gnd rppd w=1u l=3.76u        ; unit degeneration times the 15:1 current ratio
xrex err ers gnd rsil w=1u l=100u        ; rises with temperature and cancels the ptat vbe offset against the denser units
xmr ers vddl gnd gnd sg13_lv_nmos w=2.15u l=0.13u ng=1 as=0.73p ad=0.73p ps=4.98u pd=4.98u  ; a fifteenth of a unit switch, widened 7 percent for its narrow finger
xcc ib gnd cap_cmim w=10u l=10u          ; dominant pole, the loop keeps only about 35 degrees without it

* follower
xrcf vcc cf gnd rppd w=1u l=17u          ; 0.3 V drop keeps the follower below 1.6 V at the fast corners
xqf cf ib base gnd npn13G2 nx=1 selft=0          ; smallest device, about 80 uA
xrpd base gnd gnd rppd w=1u l=75u        ; 50 uA floor so the follower never cuts off

.ends dac_bias

* switched units, keep-alives and replica on the base line
* every unit is its own instance so that units mismatch independently and can be laid out common-centroid
.subckt dac_array tail_s tail_d rep m2 m1 m0 base vddl gnd

* bit complements for the dump set
xmp0 m0n m0 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u    ; drives one unit switch
xmn0 m0n m0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; half the pmos for even edges
xmp1 m1n m1 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u    ; drives two unit switches
xmn1 m1n m1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 m2n m2 vddl vddl sg13_lv_pmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u      ; drives four unit switches at twice the width
xmn2 m2n m2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u

* signal set
xqs0 tail_s base es0 gnd npn13G2 nx=2 selft=0    ; 1.51 mA at 0.75 mA per emitter
xres0 es0 ss0 gnd rppd w=6u l=1.3u       ; 68 ohm, 0.1 V of degeneration
xms0 ss0 m0 gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u  ; 23 ohm, a quarter of the leg
xqs1a tail_s base es1a gnd npn13G2 nx=2 selft=0
xres1a es1a ss1a gnd rppd w=6u l=1.3u
xms1a ss1a m1 gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqs1b tail_s base es1b gnd npn13G2 nx=2 selft=0
xres1b es1b ss1b gnd rppd w=6u l=1.3u
xms1b ss1b m1 gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqs2a tail_s base es2a gnd npn13G2 nx=2 selft=0
xres2a es2a ss2a gnd rppd w=6u l=1.3u
xms2a ss2a m2 gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqs2b tail_s base es2b gnd npn13G2 nx=2 selft=0
xres2b es2b ss2b gnd rppd w=6u l=1.3u
xms2b ss2b m2 gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqs2c tail_s base es2c gnd npn13G2 nx=2 selft=0
xres2c es2c ss2c gnd rppd w=6u l=1.3u
xms2c ss2c m2 gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqs2d tail_s base es2d gnd npn13G2 nx=2 selft=0
xres2d es2d ss2d gnd rppd w=6u l=1.3u
xms2d ss2d m2 gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u

* dump set, sized as the signal set
xqd0 tail_d base ed0 gnd npn13G2 nx=2 selft=0
xred0 ed0 sd0 gnd rppd w=6u l=1.3u
xmd0 sd0 m0n gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqd1a tail_d base ed1a gnd npn13G2 nx=2 selft=0
xred1a ed1a sd1a gnd rppd w=6u l=1.3u
xmd1a sd1a m1n gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqd1b tail_d base ed1b gnd npn13G2 nx=2 selft=0
xred1b ed1b sd1b gnd rppd w=6u l=1.3u
xmd1b sd1b m1n gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqd2a tail_d base ed2a gnd npn13G2 nx=2 selft=0
xred2a ed2a sd2a gnd rppd w=6u l=1.3u
xmd2a sd2a m2n gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqd2b tail_d base ed2b gnd npn13G2 nx=2 selft=0
xred2b ed2b sd2b gnd rppd w=6u l=1.3u
xmd2b sd2b m2n gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqd2c tail_d base ed2c gnd npn13G2 nx=2 selft=0
xred2c ed2c sd2c gnd rppd w=6u l=1.3u
xmd2c sd2c m2n gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u
xqd2d tail_d base ed2d gnd npn13G2 nx=2 selft=0
xred2d ed2d sd2d gnd rppd w=6u l=1.3u
xmd2d sd2d m2n gnd gnd sg13_lv_nmos w=30u l=0.13u ng=3 as=6.8p ad=6.8p ps=21.4u pd=21.4u

* keep-alive on each tail
xqks tail_s base eks gnd npn13G2 nx=1 selft=0    ; smallest device
xreks eks sks gnd rppd w=1u l=2.4u       ; sets 0.22 mA from the base line
xmks sks vddl gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; two fifteenths of a unit switch
xqkd tail_d base ekd gnd npn13G2 nx=1 selft=0
xrekd ekd skd gnd rppd w=1u l=2.4u
xmkd skd vddl gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* replica
xrcp rep cp gnd rppd w=2u l=7.7u         ; 0.5 V drop so that a high rep node cannot push the replica past 1.6 V
xqp cp base ep gnd npn13G2 nx=1 selft=0          ; 0.5 mA, a 22nd of the tail pair
xrep ep sp gnd rppd w=2u l=1.63u         ; sets 0.5 mA from the base line
xmp sp vddl gnd gnd sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; a third of a unit switch for a third of the unit current


.ends dac_array
