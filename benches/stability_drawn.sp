* ============================================================================
* stability_drawn.sp: loop probes on the drawn TIA alone
* ============================================================================

.include $ROOT/benches/tia_alone.inc
.include $ROOT/benches/stability_loops.inc

.end
