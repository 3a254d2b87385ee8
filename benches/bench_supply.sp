* Bench fixture shared by gayal-front's decks: the supply and the reference current.
* Supply: VDD at the corner's {vdd}, measured by VDDM.
VDDS vdds 0 {vdd}
VDDM vdds vdd 0
* IREF: 50 uA from a bench PMOS mirror on its own supply node (same level as VDD). The bench's
* reference is an ideal 50 uA sink; the mirror gives the pin a real source (it stops when PD breaks
* the path). VIREFM measures the current into the IREF pin (counted in power and in power-down).
VREFS vref 0 {vdd}
IREFB pref 0 50u
XMPR pref pref vref vref sg13_lv_pmos w=10u l=1u ng=2
XMPO irefo pref vref vref sg13_lv_pmos w=10u l=1u ng=2
VIREFM irefo iref 0
