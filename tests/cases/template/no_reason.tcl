# Template case with a value that gives no reason
set template(site_width)      0.48 ;# Metal2 pitch
set template(rail_width)      0.44
