# Limit with a unit after its value

set limit(vce) 1.4V
