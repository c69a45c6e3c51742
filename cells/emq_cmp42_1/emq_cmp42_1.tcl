# emq_cmp42_1 layout: the Fig. 2 compressor, two rows high, from module tiles
source [file join [file dirname [file normalize [info script]]] .. .. template emq.tcl]

set here [file dirname [file normalize [info script]]]
emq::compound_begin emq_cmp42_1 44 [file join $here emq_cmp42_1.cdl]

# lower row: XOR1, the COUT multiplexer with its inverter, XOR2
emq::tile_begin emq_cmp42_1_xor1 15
set nets {A X1 B X2 X H1 X_N H1_P A_N X1_N N1 XXOR1_N1}
set places [emq::xor3c $nets]
dict set spots emq_cmp42_1_xor1 [emq::xor3c_spots $nets $places 3.0 0]

emq::tile_begin emq_cmp42_1_cout 12
dict set spots emq_cmp42_1_cout [emq::tgpair {S H1_P S_N H1 D1 X1_N D0 X3_N Y COUT_N OUT COUT}]

emq::tile_begin emq_cmp42_1_xor2 15
set nets {A X4 B X3 X H2 X_N H2_P A_N X4_N N1 XXOR2_N1}
set places [emq::xor3c $nets]
dict set spots emq_cmp42_1_xor2 [emq::xor3c_spots $nets $places 3.0 1]

emq::tile_begin emq_cmp42_1_fill0 2

# upper row: XOR4 with the S inverter, the CIN and H3 inverters, XOR3, the C
# multiplexer with its inverter, the X3 inverter
emq::tile_begin emq_cmp42_1_sum 12
dict set spots emq_cmp42_1_sum [emq::tgpair {S H3_P S_N H3 D1 CIN_N D0 CIN Y S_N OUT S}]

emq::tile_begin emq_cmp42_1_inv 6
dict set spots emq_cmp42_1_inv [emq::inverters {A CIN Y CIN_N B H3 Z H3_P} {n n} CIN]

emq::tile_begin emq_cmp42_1_xor3 8
dict set spots emq_cmp42_1_xor3 [emq::tgpair {S H1 S_N H1_P D1 H2_P D0 H2 Y H3}]

emq::tile_begin emq_cmp42_1_carry 12
dict set spots emq_cmp42_1_carry [emq::tgpair {S H3 S_N H3_P D1 CIN_N D0 X4_N Y C_N OUT C}]

emq::tile_begin emq_cmp42_1_fill1 1

emq::tile_begin emq_cmp42_1_invx3 5
dict set spots emq_cmp42_1_invx3 [emq::inverters {A X3 Y X3_N} {n}]

set terminals [emq::compound_top {
    {emq_cmp42_1_fill0 0 0.0 0}
    {emq_cmp42_1_xor1 0 0.92 1}
    {emq_cmp42_1_cout 0 7.82 0}
    {emq_cmp42_1_xor2 0 13.34 0}
    {emq_cmp42_1_sum 1 0.0 1}
    {emq_cmp42_1_inv 1 5.52 0}
    {emq_cmp42_1_xor3 1 8.28 1}
    {emq_cmp42_1_carry 1 11.96 0}
    {emq_cmp42_1_fill1 1 17.48 0}
    {emq_cmp42_1_invx3 1 17.94 1}
} $spots {S C COUT}]

# Wiring between the tiles. This order of nets routes within the retry count; the
# build prints how many retries it took.
set taken [emq::route_nets [dict get $terminals port] {X3 X3_N H1 H1_P H2 H2_P X4_N X1_N H3 H3_P CIN_N CIN} 20]
puts "emq: emq_cmp42_1 routed, $taken nets taken up and routed again (at most 20)"

emq::compound_end
