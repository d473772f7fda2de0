* isolbox case: the deck's extraction, no isolbox
.SUBCKT core B|VSS B|PW TP
M$1 TP TP B|VSS B|PW sg13_lv_nmos L=0.13u W=2u
.ENDS core
