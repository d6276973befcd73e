# Limits file that sets nothing
