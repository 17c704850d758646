* The cells of bench counter_tb
