# Template case with a value that is not a number
set template(site_width)      wide ;# Metal2 pitch
