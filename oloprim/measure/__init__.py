# Measurements on extracted netlists, the sizing and the layout checks
