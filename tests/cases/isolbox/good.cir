* isolbox case: the deck's extraction, well on PW, substrate on VSS
.SUBCKT core B|VSS B|PW TP
M$1 TP TP B|VSS B|PW sg13_lv_nmos L=0.13u W=2u
D$2 B|PW \$19
+ B|VSS
+ isolbox a=355.4936p p=105.24u
.ENDS core
