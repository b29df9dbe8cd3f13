# CI plan

# A fixed sample that fits CI on 2 cores. hdll nand3_1 is left out of it, so
# CI does not judge that cell. tt_125C_1v80 is a training corner: its tables show
# what the product writes where the correction is anchored, and its gate rows
# are not held-out figures. Cards are extracted at the temperature of every
# corner below.
dict create \
    name ci \
    flavours {hd hdll} \
    cells {hd {inv_4 nand3_1} hdll {inv_4}} \
    extraction {corners {tt}} \
    training {supplies {0.6 0.75 0.9 1.1 1.35 1.8} temperatures {-40 50 125}} \
    heldout {corners {tt_n40C_0v80 tt_085C_0v70}} \
    liberty {corners {tt_025C_1v80 tt_n40C_0v80 tt_085C_0v70 tt_125C_1v80}}
