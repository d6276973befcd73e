# BiNMOS case supplies, judged clean by make decks

supply VDD 1.2
supply VSS 0
