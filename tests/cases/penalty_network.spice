* hand-written resistor networks for tests/test_layout_penalty.py, nets named as Magic names their pieces
.subckt network a b
* series, 10 and 20 ohm
Rs1 s__1 s__2 10
Rs2 s__2 s__3 20
* parallel, 30 and 60 ohm
Rp1 p__1 p__2 30
Rp2 p__1 p__2 60
* bridge, 155/74 ohm from b__in to b__out
Rb1 b__in b__top 1
Rb2 b__top b__out 2
Rb3 b__in b__bot 3
Rb4 b__bot b__out 4
Rb5 b__top b__bot 5
* one node to two, 10 and 40 ohm: 8 ohm with both joined, 40 ohm to the far one
Rj1 j__a j__b 10
Rj2 j__a j__c 40
* the same with the far node first in name order
Rk1 k__a k__b 40
Rk2 k__a k__c 10
* a piece of s that no resistor joins to the rest
Rf1 s__4 s__5 1k
Cw1 s__1 p__1 1f
X1 s__1 p__1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends
