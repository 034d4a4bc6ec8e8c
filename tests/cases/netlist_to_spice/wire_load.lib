/* Hand-written case in the Liberty format, for the converter's tests */
library (test) {
    wire_load("Tiny") {
      capacitance : 1.0e-05;
      slope : 5.0;
      fanout_length( 1, 10.0);
      fanout_length( 2, 20.0);
    }

    wire_load("Small") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.0;
      fanout_length( 1, 20.0);
      fanout_length( 2, 30.0);
      fanout_length( 3, 45.0);
    }

    default_wire_load : "Small" ;
}
