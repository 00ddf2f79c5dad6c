/* Constraint tables in the agreed form for the bench tests. Each table is a + b x + c y in ns, with x the D
   slew and y the related pin's slew, and the comment above each group gives a, b and c of its rise and fall tables. */
library (itsy_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.05, 0.2, 1");
    index_2 ("0.01, 0.05, 0.2, 1");
  }
  lu_table_template (pulse_4) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.05, 0.2, 1");
  }
  cell (EPTSPC_X1) {
    area : 10;
    pin (D) {
      direction : input;
      /* setup_falling: rise (0.04, 0.2, 0.1), fall (0.05, 0.2, 0.1) */
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0430, 0.0470, 0.0620, 0.1420", \
          "0.0510, 0.0550, 0.0700, 0.1500", \
          "0.0810, 0.0850, 0.1000, 0.1800", \
          "0.2410, 0.2450, 0.2600, 0.3400" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0530, 0.0570, 0.0720, 0.1520", \
          "0.0610, 0.0650, 0.0800, 0.1600", \
          "0.0910, 0.0950, 0.1100, 0.1900", \
          "0.2510, 0.2550, 0.2700, 0.3500" \
          );
        }
      }
      /* hold_falling: rise (0.02, 0.1, 0.3), fall (0.03, 0.1, 0.3) */
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0240, 0.0360, 0.0810, 0.3210", \
          "0.0280, 0.0400, 0.0850, 0.3250", \
          "0.0430, 0.0550, 0.1000, 0.3400", \
          "0.1230, 0.1350, 0.1800, 0.4200" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0340, 0.0460, 0.0910, 0.3310", \
          "0.0380, 0.0500, 0.0950, 0.3350", \
          "0.0530, 0.0650, 0.1100, 0.3500", \
          "0.1330, 0.1450, 0.1900, 0.4300" \
          );
        }
      }
    }
    pin (P) {
      direction : input;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          values ("0.09, 0.1, 0.12, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  /* EPTSPC4_X1 with the tables of EPTSPC_X1 at every bit */
  cell (EPTSPC4_X1) {
    area : 40;
    pin (D0) {
      direction : input;
      /* setup_falling: rise (0.04, 0.2, 0.1), fall (0.05, 0.2, 0.1) */
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0430, 0.0470, 0.0620, 0.1420", \
          "0.0510, 0.0550, 0.0700, 0.1500", \
          "0.0810, 0.0850, 0.1000, 0.1800", \
          "0.2410, 0.2450, 0.2600, 0.3400" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0530, 0.0570, 0.0720, 0.1520", \
          "0.0610, 0.0650, 0.0800, 0.1600", \
          "0.0910, 0.0950, 0.1100, 0.1900", \
          "0.2510, 0.2550, 0.2700, 0.3500" \
          );
        }
      }
      /* hold_falling: rise (0.02, 0.1, 0.3), fall (0.03, 0.1, 0.3) */
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0240, 0.0360, 0.0810, 0.3210", \
          "0.0280, 0.0400, 0.0850, 0.3250", \
          "0.0430, 0.0550, 0.1000, 0.3400", \
          "0.1230, 0.1350, 0.1800, 0.4200" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0340, 0.0460, 0.0910, 0.3310", \
          "0.0380, 0.0500, 0.0950, 0.3350", \
          "0.0530, 0.0650, 0.1100, 0.3500", \
          "0.1330, 0.1450, 0.1900, 0.4300" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      /* setup_falling: rise (0.04, 0.2, 0.1), fall (0.05, 0.2, 0.1) */
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0430, 0.0470, 0.0620, 0.1420", \
          "0.0510, 0.0550, 0.0700, 0.1500", \
          "0.0810, 0.0850, 0.1000, 0.1800", \
          "0.2410, 0.2450, 0.2600, 0.3400" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0530, 0.0570, 0.0720, 0.1520", \
          "0.0610, 0.0650, 0.0800, 0.1600", \
          "0.0910, 0.0950, 0.1100, 0.1900", \
          "0.2510, 0.2550, 0.2700, 0.3500" \
          );
        }
      }
      /* hold_falling: rise (0.02, 0.1, 0.3), fall (0.03, 0.1, 0.3) */
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0240, 0.0360, 0.0810, 0.3210", \
          "0.0280, 0.0400, 0.0850, 0.3250", \
          "0.0430, 0.0550, 0.1000, 0.3400", \
          "0.1230, 0.1350, 0.1800, 0.4200" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0340, 0.0460, 0.0910, 0.3310", \
          "0.0380, 0.0500, 0.0950, 0.3350", \
          "0.0530, 0.0650, 0.1100, 0.3500", \
          "0.1330, 0.1450, 0.1900, 0.4300" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      /* setup_falling: rise (0.04, 0.2, 0.1), fall (0.05, 0.2, 0.1) */
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0430, 0.0470, 0.0620, 0.1420", \
          "0.0510, 0.0550, 0.0700, 0.1500", \
          "0.0810, 0.0850, 0.1000, 0.1800", \
          "0.2410, 0.2450, 0.2600, 0.3400" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0530, 0.0570, 0.0720, 0.1520", \
          "0.0610, 0.0650, 0.0800, 0.1600", \
          "0.0910, 0.0950, 0.1100, 0.1900", \
          "0.2510, 0.2550, 0.2700, 0.3500" \
          );
        }
      }
      /* hold_falling: rise (0.02, 0.1, 0.3), fall (0.03, 0.1, 0.3) */
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0240, 0.0360, 0.0810, 0.3210", \
          "0.0280, 0.0400, 0.0850, 0.3250", \
          "0.0430, 0.0550, 0.1000, 0.3400", \
          "0.1230, 0.1350, 0.1800, 0.4200" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0340, 0.0460, 0.0910, 0.3310", \
          "0.0380, 0.0500, 0.0950, 0.3350", \
          "0.0530, 0.0650, 0.1100, 0.3500", \
          "0.1330, 0.1450, 0.1900, 0.4300" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      /* setup_falling: rise (0.04, 0.2, 0.1), fall (0.05, 0.2, 0.1) */
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0430, 0.0470, 0.0620, 0.1420", \
          "0.0510, 0.0550, 0.0700, 0.1500", \
          "0.0810, 0.0850, 0.1000, 0.1800", \
          "0.2410, 0.2450, 0.2600, 0.3400" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0530, 0.0570, 0.0720, 0.1520", \
          "0.0610, 0.0650, 0.0800, 0.1600", \
          "0.0910, 0.0950, 0.1100, 0.1900", \
          "0.2510, 0.2550, 0.2700, 0.3500" \
          );
        }
      }
      /* hold_falling: rise (0.02, 0.1, 0.3), fall (0.03, 0.1, 0.3) */
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0240, 0.0360, 0.0810, 0.3210", \
          "0.0280, 0.0400, 0.0850, 0.3250", \
          "0.0430, 0.0550, 0.1000, 0.3400", \
          "0.1230, 0.1350, 0.1800, 0.4200" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0340, 0.0460, 0.0910, 0.3310", \
          "0.0380, 0.0500, 0.0950, 0.3350", \
          "0.0530, 0.0650, 0.1100, 0.3500", \
          "0.1330, 0.1450, 0.1900, 0.4300" \
          );
        }
      }
    }
    pin (P) {
      direction : input;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          values ("0.09, 0.1, 0.12, 0.2");
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
    }
    pin (Q2) {
      direction : output;
      function : "IQ2";
    }
    pin (Q3) {
      direction : output;
      function : "IQ3";
    }
    latch (IQ0, IQN0) {
      enable : "P";
      data_in : "D0";
    }
    latch (IQ1, IQN1) {
      enable : "P";
      data_in : "D1";
    }
    latch (IQ2, IQN2) {
      enable : "P";
      data_in : "D2";
    }
    latch (IQ3, IQN3) {
      enable : "P";
      data_in : "D3";
    }
  }
  cell (DETSPC_X1) {
    area : 10;
    pin (D) {
      direction : input;
      /* setup_rising: rise (0.06, 0.3, 0.1), fall (0.07, 0.3, 0.1) */
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0640, 0.0680, 0.0830, 0.1630", \
          "0.0760, 0.0800, 0.0950, 0.1750", \
          "0.1210, 0.1250, 0.1400, 0.2200", \
          "0.3610, 0.3650, 0.3800, 0.4600" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0740, 0.0780, 0.0930, 0.1730", \
          "0.0860, 0.0900, 0.1050, 0.1850", \
          "0.1310, 0.1350, 0.1500, 0.2300", \
          "0.3710, 0.3750, 0.3900, 0.4700" \
          );
        }
      }
      /* hold_rising: rise (0.01, 0.1, 0.2), fall (0.015, 0.1, 0.2) */
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0130, 0.0210, 0.0510, 0.2110", \
          "0.0170, 0.0250, 0.0550, 0.2150", \
          "0.0320, 0.0400, 0.0700, 0.2300", \
          "0.1120, 0.1200, 0.1500, 0.3100" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0180, 0.0260, 0.0560, 0.2160", \
          "0.0220, 0.0300, 0.0600, 0.2200", \
          "0.0370, 0.0450, 0.0750, 0.2350", \
          "0.1170, 0.1250, 0.1550, 0.3150" \
          );
        }
      }
      /* setup_falling: rise (0.08, 0.3, 0.1), fall (0.09, 0.3, 0.1) */
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0840, 0.0880, 0.1030, 0.1830", \
          "0.0960, 0.1000, 0.1150, 0.1950", \
          "0.1410, 0.1450, 0.1600, 0.2400", \
          "0.3810, 0.3850, 0.4000, 0.4800" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0940, 0.0980, 0.1130, 0.1930", \
          "0.1060, 0.1100, 0.1250, 0.2050", \
          "0.1510, 0.1550, 0.1700, 0.2500", \
          "0.3910, 0.3950, 0.4100, 0.4900" \
          );
        }
      }
      /* hold_falling: rise (0.025, 0.1, 0.2), fall (0.035, 0.1, 0.2) */
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          values ( \
          "0.0280, 0.0360, 0.0660, 0.2260", \
          "0.0320, 0.0400, 0.0700, 0.2300", \
          "0.0470, 0.0550, 0.0850, 0.2450", \
          "0.1270, 0.1350, 0.1650, 0.3250" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
          "0.0380, 0.0460, 0.0760, 0.2360", \
          "0.0420, 0.0500, 0.0800, 0.2400", \
          "0.0570, 0.0650, 0.0950, 0.2550", \
          "0.1370, 0.1450, 0.1750, 0.3350" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
