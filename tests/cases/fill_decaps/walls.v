module walls ();
endmodule
