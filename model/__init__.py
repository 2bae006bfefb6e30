# Lervane behavioural model
