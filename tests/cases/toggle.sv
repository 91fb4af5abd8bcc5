// A flop that toggles on every clock, for the synthesis test
module toggle (
    input  logic fref_b,
    output logic count
);
    always_ff @(posedge fref_b)
        count <= ~count;
endmodule
