// TAP model, no logic

module TAP ();
endmodule
