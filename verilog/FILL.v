// FILL model, no logic

module FILL ();
endmodule
