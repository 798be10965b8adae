* Balqua SPAD bench model

* Traditional equivalent circuit: junction, parasitics and an avalanche
* branch of breakdown source, series resistance and switch. A photon (PH
* above 0.5 V) closes the switch only while the junction is above
* breakdown; the avalanche holds itself while its current exceeds ITH.
.subckt spad K A PH VBD=7 RSP=1k CJ=80f CA=40f CK=150f ITH=100u

* junction and parasitics
CJ K A {CJ}
CA A 0 {CA}
CK K 0 {CK}

* avalanche branch
VBREAK K BRANCH_TOP {VBD}
RSP BRANCH_TOP BRANCH_SWITCH {RSP}
SAV BRANCH_SWITCH BRANCH_SENSE STATE 0 avalanche_switch
VAVAL BRANCH_SENSE A 0

* trigger and hold
BTRIGGER STATE_SET 0 V = ((v(PH) > 0.5 && v(K, A) > {VBD}) || (v(STATE) > 0.5 && i(VAVAL) > {ITH})) ? 1 : 0
RSTATE STATE_SET STATE 5k
CSTATE STATE 0 1f

.model avalanche_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends spad
