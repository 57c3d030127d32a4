* ============================================================================
* stability.sp: Tian probes on the neutralising and CMFB loops
* ============================================================================

.include $ROOT/benches/tia_drive.inc
.include $ROOT/benches/stability_loops.inc

.end
