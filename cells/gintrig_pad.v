// ============================================================================
// gintrig_pad.v   black box of the Gintrig dual-diode pad cell
// ============================================================================

(* blackbox *)
module gintrig_pad (
    inout PAD,
    inout VDD,
    inout VSS
);
endmodule
