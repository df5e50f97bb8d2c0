// Empty top level, so that the floorplan can be made before the wide cells are added.
module wide_rows ();
endmodule
