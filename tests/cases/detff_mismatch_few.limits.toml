# ============================================================================
# detff_mismatch_few.limits.toml : mismatch rows of be_detff_1, five samples
# ============================================================================

# The rows of signoff/detff.limits.toml and benches/be_detff_1.limits.toml
# with five samples in place of 30, for the deck tests' stand-in cells.

[[spec]]
name    = "detff_mismatch"
figure  = "detff_mismatch.captures"
min     = 1
samples = 5
cell    = "be_detff_1"
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]

[[spec]]
name      = "detff_write_margin"
figure    = "detff_mismatch.write_margin"
min       = 0
unit      = "s"
samples   = 5
statistic = "5sigma"
corners   = ["tt", "ss", "ff"]
cell      = "be_detff_1"
