Resistors across the supply and two dividers, a known current and headroom for the op extractor
Vdd vdd 0 1.8
Rload vdd 0 1k
Rcg_top vdd ibcg 1k
Rcg_bottom ibcg 0 2k
Rcs_top vdd ibcs 3k
Rcs_bottom ibcs 0 1k
