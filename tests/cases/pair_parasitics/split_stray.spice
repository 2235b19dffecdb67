* Split extraction with a node that is neither a piece nor VSS
C0 LP_drain_1 a_100_200# 1f
