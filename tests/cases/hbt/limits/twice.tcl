# Limit set twice

set limit(vce) 1.4
set limit(vce) 2.2
