# Zero limit

set limit(vce) 0
