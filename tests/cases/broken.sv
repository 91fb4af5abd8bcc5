// A module with a missing comma, which must fail synthesis
module broken (
    input logic fref_b
    output logic count
);
endmodule
