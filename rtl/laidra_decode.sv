// Laidra drive-code decode
// DS2 DS1 DS0 select 2, 4, 8, 12 mA (codes 0 to 3) or 24 mA (codes 4 to 7); EN1..EN4 enable finger
// groups G1..G4 (1, 2, 2 and 6 fingers; G0 is always on). Every code is legal. The code pins are
// static, tied in the chip, so the block is purely combinational; supplies are implicit.
module laidra_decode (
    input  logic DS0,
    input  logic DS1,
    input  logic DS2,
    output logic EN1,
    output logic EN2,
    output logic EN3,
    output logic EN4
);
    assign EN1 = DS0 | DS1 | DS2;    // every code above 2 mA
    assign EN2 = DS1 | DS2;          // 8 mA and up
    assign EN3 = DS0 & DS1 | DS2;    // 12 mA, and 24 mA
    assign EN4 = DS2;                // 24 mA alone
endmodule
