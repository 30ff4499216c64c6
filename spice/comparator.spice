.subckt comparator INP INN Q QB EQ PHI PRE STRB VBP VCMO VBN VDDA VSS OUTP OUTN

xpre INP INN OUTP OUTN EQ PHI PRE VBP VCMO VBN VDDA VSS preamp
xlatch OUTP OUTN STRB Q QB VDDA VSS latch

* wire loads
* preamp to latch, with the trim taps on the same nets
xwoutp OUTP VSS cparasitic c=15f
xwoutn OUTN VSS cparasitic c=15f
xwinp INP VSS cparasitic c=5f
xwinn INN VSS cparasitic c=5f

.ends comparator
