# Committed netlists

Copies of `build/KIT/spice/CELL.spice` as `bodweigh build` wrote them, which test_circuit compares with the netlists of today's descriptions. The bw_mirror copies were taken before each block had one description. The bw_invamp copies were taken again after `bodweigh size` began to solve the load width for a gain of -1 at tt. The bw_wcell copies were taken again, and the bw_mux4 and bw_weight copies first, when bw_weight was drawn whole on SKY130 and the steering switches came to be described finger by finger, from the netlists that `bodweigh build` wrote from the sizing that make made at that time. The SG13G2 copies of bw_wcell and bw_weight were taken again, and the bw_cascode2 copy first, when every self-cascode unit came to have its own middle net for the drawing of the composite units on SG13G2. The SKY130 bw_wcell copy was taken again when the sizer came to rank its points by the drawn box of bw_weight and chose pair units of 8/0.5 um and tail units of 4/4 um.
