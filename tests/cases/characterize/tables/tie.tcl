# Tie cells without loads, which the characteriser reads
cell TIEHI -function {Y "1"}
cell TIELO -function {Y "0"}
