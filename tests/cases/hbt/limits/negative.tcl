# Negative limit

set limit(vce) -1.4
