# CI plan

# tt_125C_1v80 is a training corner. Its tables show what the product writes
# where the correction is anchored, and its gate rows are not held-out figures.
dict create \
    name ci \
    flavours {hd hdll} \
    cells {inv_4 nand3_1} \
    extraction {corners {tt ss ff sf fs} temperatures {-40 0 25 85 125}} \
    training {supplies {0.6 1.0 1.8} temperatures {-40 125}} \
    heldout {corners {tt_n40C_0v80 tt_085C_0v70}} \
    liberty {corners {tt_025C_1v80 tt_n40C_0v80 tt_085C_0v70 tt_125C_1v80}}
