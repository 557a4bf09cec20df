// ============================================================================
// gintrig5v.v   black box of the Gintrig5v power-rail clamp
// ============================================================================

(* blackbox *)
module gintrig5v (
    inout VDD,
    inout VSS
);
endmodule
