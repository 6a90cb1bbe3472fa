# A test input written for urrail's tests: the sizes of its sequential test cells.
VERSION 5.7 ;
MACRO seq_scan
  SIZE 4.6 BY 2.72 ;
END seq_scan
MACRO seq_clear
  SIZE 4.6 BY 2.72 ;
END seq_clear
MACRO seq_falling
  SIZE 4.6 BY 2.72 ;
END seq_falling
MACRO seq_latch
  SIZE 4.6 BY 2.72 ;
END seq_latch
MACRO seq_hidden
  SIZE 4.6 BY 2.72 ;
END seq_hidden
MACRO seq_feedback
  SIZE 4.6 BY 2.72 ;
END seq_feedback
MACRO seq_clock_data
  SIZE 4.6 BY 2.72 ;
END seq_clock_data
MACRO seq_undeclared
  SIZE 4.6 BY 2.72 ;
END seq_undeclared
END LIBRARY
