Segment b gate lagging segment a
================================

GB fell 0.2 ns after GA, because the first stage of the GB buffer ran at a fan-out of 6 and the chain was not
skewed. The chain was retapered to about a fan-out of 4 a stage and skewed towards the edge that follows the
pair's slow pull-up (block bench lshift_tran.sp, schematic).
