# DONE set fought by the empty-ring clear

The recovery check clears DONE while the ring is empty, so that the start load is armed again. In the first version that clear stayed on until EMPTY fell, about four gates after Q0 rose, and it fought the set from Y0 through the whole high phase. DONE ended near mid-rail, the weak keeper resolved it low, and the load acted in the next low phase as well, so two ones were loaded (tt and slow_cold, 3.6 GHz). The clear now runs through two series devices gated by Y0 and TAP0, so it is cut while Y0 is low and while stage 0 is hot, and TAP0 also sets DONE through the whole period. At slow_hot the 1 um set from Y0 was still too slow, and the load acted twice after an empty-ring reload, so two adjacent ones circulated (`signoff sim` ring, case 1, slow_hot, 43 phase errors). The set from Y0 is now 2 um, after which that run loaded a single one.
