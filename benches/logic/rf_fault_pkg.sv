// Memory faults that the testbench injects into the rf16x16 model
package rf_fault_pkg;

  typedef enum logic [3:0] {
    FaultNone,
    FaultStuckAt0,
    FaultStuckAt1,
    FaultNoRise,      // the cell can't be written from 0 to 1
    FaultNoFall,      // the cell can't be written from 1 to 0
    FaultIdemRise0,   // aggressor rises, victim is forced to 0
    FaultIdemRise1,
    FaultIdemFall0,
    FaultIdemFall1,
    FaultInvRise,     // aggressor rises, victim inverts
    FaultInvFall,
    FaultWeakFall,    // with wk high the cell can't be written from 1 to 0
    FaultWeakRise
  } fault_kind_e;

  // for single-cell faults the victim fields are unused
  typedef struct packed {
    fault_kind_e kind;
    logic [3:0]  word;
    logic [3:0]  bit_index;
    logic [3:0]  victim_word;
    logic [3:0]  victim_bit;
  } fault_t;

  typedef enum int {
    ClassStuckAt,
    ClassTransition,
    ClassIdempotent,
    ClassInversion,
    ClassWeakWrite,
    ClassNone
  } fault_class_e;

  // the classes that the normal pass must find; weak-write faults are counted apart
  localparam int NumClasses = 4;

  function automatic fault_class_e fault_class(input fault_kind_e kind);
    case (kind)
      FaultStuckAt0, FaultStuckAt1:                                 return ClassStuckAt;
      FaultNoRise, FaultNoFall:                                     return ClassTransition;
      FaultIdemRise0, FaultIdemRise1, FaultIdemFall0, FaultIdemFall1: return ClassIdempotent;
      FaultInvRise, FaultInvFall:                                   return ClassInversion;
      FaultWeakFall, FaultWeakRise:                                 return ClassWeakWrite;
      default:                                                      return ClassNone;
    endcase
  endfunction

  function automatic string class_name(input fault_class_e class_index);
    case (class_index)
      ClassStuckAt:    return "stuck_at";
      ClassTransition: return "transition";
      ClassIdempotent: return "idempotent";
      ClassInversion:  return "inversion";
      ClassWeakWrite:  return "weak_write";
      default:         return "none";
    endcase
  endfunction

  function automatic string kind_name(input fault_kind_e kind);
    case (kind)
      FaultStuckAt0:  return "sa0";
      FaultStuckAt1:  return "sa1";
      FaultNoRise:    return "tf_rise";
      FaultNoFall:    return "tf_fall";
      FaultIdemRise0: return "cfid_rise_0";
      FaultIdemRise1: return "cfid_rise_1";
      FaultIdemFall0: return "cfid_fall_0";
      FaultIdemFall1: return "cfid_fall_1";
      FaultInvRise:   return "cfin_rise";
      FaultInvFall:   return "cfin_fall";
      FaultWeakFall:  return "weak_fall";
      FaultWeakRise:  return "weak_rise";
      default:        return "none";
    endcase
  endfunction

  // for example "sa1 w5.b3" or "cfin_rise w9.b2 -> w10.b2"
  function automatic string fault_name(input fault_t fault);
    string name;
    name = $sformatf("%s w%0d.b%0d", kind_name(fault.kind), fault.word, fault.bit_index);
    if (fault_class(fault.kind) == ClassIdempotent || fault_class(fault.kind) == ClassInversion)
      name = $sformatf("%s -> w%0d.b%0d", name, fault.victim_word, fault.victim_bit);
    return name;
  endfunction

  function automatic fault_t single_fault(input fault_kind_e kind, input int word,
                                          input int bit_index);
    fault_t fault;
    fault             = '0;
    fault.kind        = kind;
    fault.word        = word[3:0];
    fault.bit_index   = bit_index[3:0];
    return fault;
  endfunction

  function automatic fault_t coupling_fault(input fault_kind_e kind,
                                            input int word, input int bit_index,
                                            input int victim_word, input int victim_bit);
    fault_t fault;
    fault             = single_fault(kind, word, bit_index);
    fault.victim_word = victim_word[3:0];
    fault.victim_bit  = victim_bit[3:0];
    return fault;
  endfunction

endpackage
