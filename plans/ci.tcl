# CI plan

# A fixed sample that fits CI on 2 cores: inv_4 and nand3_1 of both
# flavours. It writes the kit's own corner and four held-out corners, two
# of them at the temperature extremes with held-out supplies and one at a
# supply between training supplies. Cards are extracted at the temperature
# of every corner below. Its misses are listed in signoff/pending, the list
# that sign-off reads. The probes are points where written tables of an
# earlier run missed ngspice, each {flavour cell corner input output-edge
# input-transition-ns load-fF}, and the gate judges them like its own.
dict create \
    name ci \
    pending signoff/pending \
    flavours {hd hdll} \
    cells {hd {inv_4 nand3_1} hdll {inv_4 nand3_1}} \
    extraction {corners {tt}} \
    training {supplies {0.6 0.75 0.9 1.1 1.35 1.8} temperatures {-40 50 125}} \
    heldout {corners {tt_n40C_0v80 tt_085C_0v70 tt_125C_0v70 tt_025C_1v20}} \
    liberty {corners {tt_025C_1v80 tt_n40C_0v80 tt_085C_0v70 tt_125C_0v70 tt_025C_1v20}} \
    probes {
        {hd nand3_1 tt_125C_0v70 B fall 6.81375 0.5}
        {hd nand3_1 tt_125C_0v70 B fall 5.6925 0.5}
        {hd nand3_1 tt_125C_0v70 B fall 5.6925 0.697145}
        {hdll nand3_1 tt_085C_0v70 C fall 15.672 0.5}
        {hdll nand3_1 tt_085C_0v70 C fall 18.2505 0.5}
        {hd inv_4 tt_025C_1v80 A fall 0.963 0.898}
        {hd inv_4 tt_025C_1v80 A fall 0.7569 0.5}
        {hd inv_4 tt_025C_1v80 A fall 1.04 1.0}
    }
