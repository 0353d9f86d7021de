# Bhiroq flash ADC
