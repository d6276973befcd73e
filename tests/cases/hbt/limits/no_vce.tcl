# Limits file without the collector-emitter limit

set limit(vbe) 1.0
