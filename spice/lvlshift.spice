.subckt lvlshift in out valid dvdd avdd vss absent_high=0

* INPUT
Xinvp inb in dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ drives one hv gate
Xinvn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u $ half the pMOS, for a threshold near dvdd/2

* LATCH
Xpleft q qb avdd avdd sg13_hv_pmos w=0.5u l=0.8u $ weak, so 1.08 V on the inputs flips it at 3.6 V
Xpright qb q avdd avdd sg13_hv_pmos w=0.5u l=0.8u $ as Xpleft
Xnleft qb in vss vss sg13_hv_nmos w=4u l=0.45u $ only dvdd of gate drive
Xnright q inb vss vss sg13_hv_nmos w=4u l=0.45u $ as Xnleft
Xkeepleft q qb vss vss sg13_hv_nmos w=0.3u l=4u $ beats the weak preset by 20 times, loses to the strong one by 5
Xkeepright qb q vss vss sg13_hv_nmos w=0.3u l=4u $ as Xkeepleft

* PRESET WHILE DVDD IS ABSENT
* Both latch nodes are pulled up while valid is low. absent_high makes one preset strong and
* stretches the other to 100 um, so the keepers settle the latch on the strong side and only
* the weak preset draws current, against a keeper.
Xpresetq q valid avdd avdd sg13_hv_pmos w={0.3u+0.7u*absent_high} l={100u-99.5u*absent_high} $ 0.2 to 0.45 uA when weak
Xpresetqb qb valid avdd avdd sg13_hv_pmos w={1u-0.7u*absent_high} l={0.5u+99.5u*absent_high} $ Xpresetq with the sizes swapped

* OUTPUT
Xoutp out qb avdd avdd sg13_hv_pmos w=3u l=0.4u $ two tap gates, 0.2 to 0.4 pF
Xoutn out qb vss vss sg13_hv_nmos w=1.5u l=0.45u $ opening may lag closing, since the logic overlaps the taps

.ends
