// cycle-based model of the sensor and the analog loop, one period a call of `period`;
// the bit register stays outside, as it is in the logic
module loop_model #(parameter int MAX_PARTS = 256);

  localparam real G0 = 9.80665;
  localparam real PI = 3.14159265358979;
  localparam int HALVES = 32;

  // phases of a period, in half ticks from phase_start; the sensed sample ends SENSE
  // and COAST is the pulse's half with no pulse
  localparam int DUMP = 0, RESET = 1, SENSE = 2, SAMPLED = 3, RELEASE = 4, FEEDBACK = 5, COAST = 6;
  localparam int PHASES = 7;

  // noise streams of a part
  localparam int BROWNIAN = 0, ELECTRONIC = 1;

  function automatic int phase_start(input int phase);
    case (phase)
      DUMP:     return 0;
      RESET:    return 2;
      SENSE:    return 7;
      SAMPLED:  return 14;
      RELEASE:  return 15;
      default:  return 16;
    endcase
  endfunction

  function automatic int phase_halves(input int phase);
    if (phase >= FEEDBACK) return HALVES - 16;
    return phase_start(phase + 1) - phase_start(phase);
  endfunction

  // settings, each a real with a default from hand analysis
  localparam int ACCEL_G = 0, RAMP_TO_G = 1, RAMP_START = 2, RAMP_STOP = 3, SINE_G = 4, SINE_HZ = 5,
                 MASS_KG = 6, GAP_M = 7, C0_F = 8, SPRING_N_M = 9, DAMPING_NS_M = 10, STOP_M = 11,
                 PERIOD_S = 12, VDD = 13, VCM_FE = 14, VHV = 15, A_FB_G = 16,
                 C_REF_F = 17, C_NODE_F = 18, FE_GAIN_DB = 19, FE_GAIN_SCALE = 20, BRIDGE_OFFSET_F = 21,
                 CAP_SCALE = 22, C_INT_FIXED_F = 23, C_INT_LSB_F = 24,
                 C_IN1_F = 25, C_INT1_F = 26, C_FB1_F = 27, INT1_GAIN_DB = 28, INT1_OFFSET_V = 29,
                 C_IN2_F = 30, C_INT2_F = 31, C_FR_F = 32, C_E_FIXED_F = 33, C_E_LSB_F = 34,
                 INT2_GAIN_DB = 35, INT2_OFFSET_V = 36, HEADROOM_V = 37,
                 CMP_OFFSET_V = 38, CMP_HYSTERESIS_V = 39,
                 BROWNIAN_UG = 40, ELECTRONIC_UG = 41, SEED = 42,
                 CINT_CODE = 43, CFB_CODE = 44, FB_EN = 45,
                 X0_M = 46, V0_M_S = 47, O1_START_V = 48, O2_START_V = 49, STATIC_START = 50,
                 C_PATH_OPEN = 51;
  localparam int SETTINGS = 52;

  task automatic describe(input int index, output string name, output real fallback);
    case (index)
      // input: static value, then a linear ramp (a step when start and stop are equal), and a tone
      ACCEL_G:          begin name = "accel_g";          fallback = 0.0;      end
      RAMP_TO_G:        begin name = "ramp_to_g";        fallback = 0.0;      end
      RAMP_START:       begin name = "ramp_start";       fallback = -1.0;     end  // cycle, -1 for none
      RAMP_STOP:        begin name = "ramp_stop";        fallback = -1.0;     end
      SINE_G:           begin name = "sine_g";           fallback = 0.0;      end
      SINE_HZ:          begin name = "sine_hz";          fallback = 0.0;      end

      // sensor: 264 ug, 2 um, 7 pF a side, 2.27 kHz, q = 0.6
      MASS_KG:          begin name = "mass_kg";          fallback = 2.64e-7;  end
      GAP_M:            begin name = "gap_m";            fallback = 2e-6;     end
      C0_F:             begin name = "c0_f";             fallback = 7e-12;    end
      SPRING_N_M:       begin name = "spring_n_m";       fallback = 53.9;     end
      DAMPING_NS_M:     begin name = "damping_ns_m";     fallback = 6.3e-3;   end
      STOP_M:           begin name = "stop_m";           fallback = 1e-6;     end

      // supplies and timing; a_fb_g of 0 takes the ideal half-period pulse at vhv
      PERIOD_S:         begin name = "period_s";         fallback = 500e-9;   end
      VDD:              begin name = "vdd";              fallback = 1.2;      end
      VCM_FE:           begin name = "vcm_fe";           fallback = 0.35;     end
      VHV:              begin name = "vhv";              fallback = 3.3;      end
      A_FB_G:           begin name = "a_fb_g";           fallback = 0.0;      end

      // front end: c_ref 7 pf, pad and wire 2.04 pf on each summing node, 66 db
      C_REF_F:          begin name = "c_ref_f";          fallback = 7e-12;    end
      C_NODE_F:         begin name = "c_node_f";         fallback = 2.04e-12; end
      FE_GAIN_DB:       begin name = "fe_gain_db";       fallback = 66.0;     end
      FE_GAIN_SCALE:    begin name = "fe_gain_scale";    fallback = 1.0;      end
      BRIDGE_OFFSET_F:  begin name = "bridge_offset_f";  fallback = 0.0;      end

      // c_int bank of cells/frontend.sp, every mim capacitor scaled by the corner's cap_scale
      CAP_SCALE:        begin name = "cap_scale";        fallback = 1.0;      end
      C_INT_FIXED_F:    begin name = "c_int_fixed_f";    fallback = 2.3e-12;  end
      C_INT_LSB_F:      begin name = "c_int_lsb_f";      fallback = 38.6e-15; end

      // integrator1: a = 2 / 6.7, d = 0.3 pf x vdd / 6.7 pf, chopped
      C_IN1_F:          begin name = "c_in1_f";          fallback = 2e-12;    end
      C_INT1_F:         begin name = "c_int1_f";         fallback = 6.7e-12;  end
      C_FB1_F:          begin name = "c_fb1_f";          fallback = 0.3e-12;  end
      INT1_GAIN_DB:     begin name = "int1_gain_db";     fallback = 66.0;     end
      INT1_OFFSET_V:    begin name = "int1_offset_v";    fallback = 0.0;      end

      // integrator2: b = 50 ff / 0.5 pf, c = 2 / 0.5, e = (code + 1) x 5 ff x vdd / 0.5 pf
      C_IN2_F:          begin name = "c_in2_f";          fallback = 2e-12;    end
      C_INT2_F:         begin name = "c_int2_f";         fallback = 0.5e-12;  end
      C_FR_F:           begin name = "c_fr_f";           fallback = 50e-15;   end
      C_E_FIXED_F:      begin name = "c_e_fixed_f";      fallback = 5e-15;    end
      C_E_LSB_F:        begin name = "c_e_lsb_f";        fallback = 5e-15;    end
      INT2_GAIN_DB:     begin name = "int2_gain_db";     fallback = 66.0;     end
      INT2_OFFSET_V:    begin name = "int2_offset_v";    fallback = 0.0;      end

      // outputs clip this far from either rail around vdd / 2
      HEADROOM_V:       begin name = "headroom_v";       fallback = 0.1;      end

      CMP_OFFSET_V:     begin name = "cmp_offset_v";     fallback = 0.0;      end
      CMP_HYSTERESIS_V: begin name = "cmp_hysteresis_v"; fallback = 0.0;      end

      // noise referred to acceleration: 4.6 brownian, 2.3 electronic (the budget at ss_hot)
      BROWNIAN_UG:      begin name = "brownian_ug";      fallback = 4.6;      end
      ELECTRONIC_UG:    begin name = "electronic_ug";    fallback = 2.3;      end
      SEED:             begin name = "seed";             fallback = 0.0;      end  // 0 takes part + 1

      // trim codes of the nominal sensor, loop closed
      CINT_CODE:        begin name = "cint_code";        fallback = 44.0;     end
      CFB_CODE:         begin name = "cfb_code";         fallback = 3.0;      end
      FB_EN:            begin name = "fb_en";            fallback = 1.0;      end
      // c_in2 keeps sampling the front end with fb_en low, as the cells stand
      C_PATH_OPEN:      begin name = "c_path_open";      fallback = 1.0;      end

      // start: mass at rest at 0, integrator1 at its static value for the input
      X0_M:             begin name = "x0_m";             fallback = 0.0;      end
      V0_M_S:           begin name = "v0_m_s";           fallback = 0.0;      end
      O1_START_V:       begin name = "o1_start_v";       fallback = 0.0;      end
      O2_START_V:       begin name = "o2_start_v";       fallback = 0.0;      end
      STATIC_START:     begin name = "static_start";     fallback = 1.0;      end
      default:          begin name = "";                 fallback = 0.0;      end
    endcase
  endtask

  real setting[MAX_PARTS][SETTINGS];
  int parts;

  // derived per part
  real a_peak[MAX_PARTS];          // force per mass during the pulse, m/s^2
  real dcdx[MAX_PARTS];
  real brownian_sigma[MAX_PARTS][PHASES];
  real electronic_sigma_f[MAX_PARTS];
  real fe_gain[MAX_PARTS], fe_load_f[MAX_PARTS];
  real coefficient_a[MAX_PARTS], coefficient_b[MAX_PARTS], coefficient_c[MAX_PARTS], coefficient_d[MAX_PARTS];
  real leak1[MAX_PARTS], scale1[MAX_PARTS], leak2[MAX_PARTS], scale2[MAX_PARTS];
  real offset1[MAX_PARTS], offset2[MAX_PARTS];
  int code2[MAX_PARTS];
  real clip[MAX_PARTS];

  // exact transition of (x, v) over each phase, and the column of a constant force per mass
  real phi_xx[MAX_PARTS][PHASES], phi_xv[MAX_PARTS][PHASES], phi_vx[MAX_PARTS][PHASES], phi_vv[MAX_PARTS][PHASES];
  real gamma_x[MAX_PARTS][PHASES], gamma_v[MAX_PARTS][PHASES];

  // state
  real x[MAX_PARTS], v[MAX_PARTS];
  real fe[MAX_PARTS], o1[MAX_PARTS], o2[MAX_PARTS];
  logic previous_bit[MAX_PARTS];
  logic last_decision[MAX_PARTS];
  int cycle[MAX_PARTS];
  int stop_hits[MAX_PARTS], clips1[MAX_PARTS], clips2[MAX_PARTS];
  logic [63:0] stream_state[MAX_PARTS][2];
  real stream_spare[MAX_PARTS][2];
  logic stream_ready[MAX_PARTS][2];

  // settings: defaults, then +name=value for every part, then "part name value" lines ("*" for all)
  task automatic load(input int count, input string file);
    string name, line, word, key;
    real fallback, value;
    int fd, status, part;

    if (count < 1 || count > MAX_PARTS) $fatal(1, "loop_model: %0d parts, 1 to %0d allowed", count, MAX_PARTS);
    parts = count;
    for (int index = 0; index < SETTINGS; index++) begin
      describe(index, name, fallback);
      if ($value$plusargs({name, "=%f"}, value)) fallback = value;
      for (int p = 0; p < parts; p++) setting[p][index] = fallback;
    end

    if (file != "") begin
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "loop_model: cannot open %s", file);
      while (!$feof(fd)) begin
        if ($fgets(line, fd) == 0) break;
        status = $sscanf(line, "%s %s %f", word, key, value);
        if (status <= 0 || word.substr(0, 0) == "#") continue;
        if (status != 3) $fatal(1, "loop_model: bad line in %s: %s", file, line);
        part = word == "*" ? -1 : word.atoi();
        if (part >= parts || (part < 0 && word != "*")) $fatal(1, "loop_model: part %s out of range in %s", word, file);
        assign_setting(part, key, value);
      end
      $fclose(fd);
    end

    for (int p = 0; p < parts; p++) prepare(p);
  endtask

  task automatic assign_setting(input int part, input string key, input real value);
    string name;
    real fallback;
    for (int index = 0; index < SETTINGS; index++) begin
      describe(index, name, fallback);
      if (name == key) begin
        for (int p = 0; p < parts; p++) if (part < 0 || p == part) setting[p][index] = value;
        return;
      end
    end
    $fatal(1, "loop_model: unknown setting %s", key);
  endtask

  function automatic real from_db(input real db);
    return 10.0 ** (db / 20.0);
  endfunction

  // exp of [[0, 1, 0], [-k/m, -b/m, 1], [0, 0, 0]] t by scaling and squaring
  task automatic transition(input int p, input int phase, input real stiffness, input real seconds);
    real mass, a11, a12, a21, a22, e11, e12, e13, e21, e22, e23, t11, t12, t13, t21, t22, t23;
    real n11, n12, n13, n21, n22, n23, scale;

    mass = setting[p][MASS_KG];
    scale = seconds / 1048576.0;
    a11 = 0.0;                         a12 = scale;
    a21 = -stiffness / mass * scale;   a22 = -setting[p][DAMPING_NS_M] / mass * scale;

    // taylor terms of the scaled matrix; the third row stays (0, 0, 1)
    e11 = 1.0; e12 = 0.0; e13 = 0.0; e21 = 0.0; e22 = 1.0; e23 = 0.0;
    t11 = 1.0; t12 = 0.0; t13 = 0.0; t21 = 0.0; t22 = 1.0; t23 = 0.0;
    for (int order = 1; order < 14; order++) begin
      n11 = (t11 * a11 + t12 * a21) / order;
      n12 = (t11 * a12 + t12 * a22) / order;
      n13 = (t12 * scale) / order;
      n21 = (t21 * a11 + t22 * a21) / order;
      n22 = (t21 * a12 + t22 * a22) / order;
      n23 = (t22 * scale) / order;
      t11 = n11; t12 = n12; t13 = n13; t21 = n21; t22 = n22; t23 = n23;
      e11 += t11; e12 += t12; e13 += t13; e21 += t21; e22 += t22; e23 += t23;
    end
    for (int square = 0; square < 20; square++) begin
      n11 = e11 * e11 + e12 * e21;
      n12 = e11 * e12 + e12 * e22;
      n13 = e11 * e13 + e12 * e23 + e13;
      n21 = e21 * e11 + e22 * e21;
      n22 = e21 * e12 + e22 * e22;
      n23 = e21 * e13 + e22 * e23 + e23;
      e11 = n11; e12 = n12; e13 = n13; e21 = n21; e22 = n22; e23 = n23;
    end
    phi_xx[p][phase] = e11; phi_xv[p][phase] = e12; gamma_x[p][phase] = e13;
    phi_vx[p][phase] = e21; phi_vv[p][phase] = e22; gamma_v[p][phase] = e23;
  endtask

  function automatic real half_tick(input int p);
    return setting[p][PERIOD_S] / HALVES;
  endfunction

  task automatic prepare(input int p);
    real mass, gap, c0, spring, vdd, vcm, softening, alpha, gain, seconds, start_bit, a_fb;
    logic [63:0] seed;

    mass = setting[p][MASS_KG];
    gap = setting[p][GAP_M];
    c0 = setting[p][C0_F];
    spring = setting[p][SPRING_N_M];
    vdd = setting[p][VDD];
    vcm = setting[p][VCM_FE];
    dcdx[p] = c0 / gap;

    // mean feedback over a period; the pulse holds it for half the period
    a_fb = setting[p][A_FB_G] > 0.0 ? setting[p][A_FB_G]
                                     : c0 * setting[p][VHV] ** 2 / (4.0 * gap * mass * G0);
    setting[p][A_FB_G] = a_fb;
    a_peak[p] = a_fb * G0 * HALVES / phase_halves(FEEDBACK);

    // electrostatic softening, linear about x = 0: c0 v^2 / d0^2 from each gap with v across it,
    // and 2 f / d0 from the pulsed gap alone
    for (int phase = 0; phase < PHASES; phase++) begin
      case (phase)
        RESET, RELEASE:  softening = 2.0 * c0 * vcm ** 2 / gap ** 2;
        SENSE, SAMPLED:  softening = 2.0 * c0 * (vdd - vcm) ** 2 / gap ** 2;
        FEEDBACK:        softening = 2.0 * mass * a_peak[p] / gap;
        default:         softening = 0.0;
      endcase
      seconds = phase_halves(phase) * half_tick(p);
      transition(p, phase, spring - softening, seconds);
      brownian_sigma[p][phase] = setting[p][BROWNIAN_UG] * 1e-6 * G0 / $sqrt(2.0 * seconds);
    end

    // electronic noise as a bridge imbalance, referred through the static 48 nm/g of the unsoftened spring
    electronic_sigma_f[p] = setting[p][ELECTRONIC_UG] * 1e-6 / $sqrt(2.0 * setting[p][PERIOD_S])
                            * 2.0 * dcdx[p] * mass * G0 / spring;

    // front end: what its summing node carries besides c_int sets its gain error
    fe_gain[p] = from_db(setting[p][FE_GAIN_DB]);
    fe_load_f[p] = c0 + setting[p][CAP_SCALE] * setting[p][C_REF_F] + setting[p][C_NODE_F];

    // integrators: finite gain leaks and scales each transfer
    coefficient_a[p] = setting[p][C_IN1_F] / setting[p][C_INT1_F];
    coefficient_d[p] = setting[p][C_FB1_F] * vdd / setting[p][C_INT1_F];
    alpha = (setting[p][C_IN1_F] + setting[p][C_FB1_F]) / setting[p][C_INT1_F];
    gain = from_db(setting[p][INT1_GAIN_DB]);
    leak1[p] = (1.0 + 1.0 / gain) / (1.0 + (1.0 + alpha) / gain);
    scale1[p] = 1.0 / (1.0 + (1.0 + alpha) / gain);
    offset1[p] = alpha * setting[p][INT1_OFFSET_V];

    coefficient_b[p] = setting[p][C_FR_F] / setting[p][C_INT2_F];
    coefficient_c[p] = setting[p][C_IN2_F] / setting[p][C_INT2_F];
    leak_integrator2(p, int'(setting[p][CFB_CODE]));

    clip[p] = vdd - 2.0 * setting[p][HEADROOM_V];

    // seeded streams, one for the brownian force and one for the electronics
    seed = setting[p][SEED] > 0.0 ? 64'($rtoi(setting[p][SEED])) : 64'(p + 1);
    for (int stream = BROWNIAN; stream <= ELECTRONIC; stream++) begin
      stream_state[p][stream] = mix(seed * 2 + 64'(stream));
      stream_ready[p][stream] = 1'b0;
    end

    // start: integrator2 balances e (2d - 1) with b o1 and the c path's share of integrator1's leakage
    x[p] = setting[p][X0_M];
    v[p] = setting[p][V0_M_S];
    fe[p] = 0.0;
    start_bit = setting[p][ACCEL_G] / a_fb;
    o1[p] = setting[p][STATIC_START] != 0.0
            ? e_coefficient(p, int'(setting[p][CFB_CODE])) * start_bit
              / (coefficient_b[p] + coefficient_c[p] * (1.0 - leak1[p]) / (scale1[p] * coefficient_a[p]))
            : setting[p][O1_START_V];
    o2[p] = setting[p][O2_START_V];
    previous_bit[p] = 1'b0;
    last_decision[p] = 1'b0;
    cycle[p] = 0;
    stop_hits[p] = 0;
    clips1[p] = 0;
    clips2[p] = 0;
  endtask

  // integrator2's leakage and scale follow the c_fb code on its summing node
  task automatic leak_integrator2(input int p, input int code);
    real alpha, gain;
    alpha = (setting[p][C_FR_F] + setting[p][C_IN2_F]) / setting[p][C_INT2_F]
            + c_e(p, code) / (setting[p][CAP_SCALE] * setting[p][C_INT2_F]);
    gain = from_db(setting[p][INT2_GAIN_DB]);
    leak2[p] = (1.0 + 1.0 / gain) / (1.0 + (1.0 + alpha) / gain);
    scale2[p] = 1.0 / (1.0 + (1.0 + alpha) / gain);
    offset2[p] = alpha * setting[p][INT2_OFFSET_V];
    code2[p] = code;
  endtask

  function automatic real c_int(input int p, input int code);
    return setting[p][CAP_SCALE] * (setting[p][C_INT_FIXED_F] + code * setting[p][C_INT_LSB_F]);
  endfunction

  function automatic real c_e(input int p, input int code);
    return setting[p][CAP_SCALE] * (setting[p][C_E_FIXED_F] + code * setting[p][C_E_LSB_F]);
  endfunction

  function automatic real e_coefficient(input int p, input int code);
    return c_e(p, code) / (setting[p][CAP_SCALE] * setting[p][C_INT2_F]) * setting[p][VDD];
  endfunction

  // splitmix64
  function automatic logic [63:0] mix(input logic [63:0] value);
    logic [63:0] z;
    z = value + 64'h9e3779b97f4a7c15;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  // splitmix64 streams; box-muller keeps its second value for the next draw

  function automatic real uniform(input int p, input int stream);
    logic [63:0] z;
    real value;
    stream_state[p][stream] = stream_state[p][stream] + 64'h9e3779b97f4a7c15;
    z = mix(stream_state[p][stream]);
    value = z[63:11];
    return (value + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input int p, input int stream);
    real radius, angle;
    if (stream_ready[p][stream]) begin
      stream_ready[p][stream] = 1'b0;
      return stream_spare[p][stream];
    end
    radius = $sqrt(-2.0 * $ln(uniform(p, stream)));
    angle = 2.0 * PI * uniform(p, stream);
    stream_spare[p][stream] = radius * $sin(angle);
    stream_ready[p][stream] = 1'b1;
    return radius * $cos(angle);
  endfunction

  function automatic real acceleration(input int p, input int n);
    real value, start, stop, fraction;
    value = setting[p][ACCEL_G];
    start = setting[p][RAMP_START];
    stop = setting[p][RAMP_STOP];
    if (start >= 0.0 && n >= start) begin
      fraction = stop > start ? (n - start) / (stop - start) : 1.0;
      if (fraction > 1.0) fraction = 1.0;
      value += (setting[p][RAMP_TO_G] - setting[p][ACCEL_G]) * fraction;
    end
    if (setting[p][SINE_G] != 0.0)
      value += setting[p][SINE_G] * $sin(2.0 * PI * setting[p][SINE_HZ] * n * setting[p][PERIOD_S]);
    return value;
  endfunction

  // one phase of the mass under constant drive per mass, end stops inelastic
  task automatic advance(input int p, input int phase, input real drive);
    real position;
    if (setting[p][BROWNIAN_UG] > 0.0)
      drive += brownian_sigma[p][phase] * gaussian(p, BROWNIAN);
    position = phi_xx[p][phase] * x[p] + phi_xv[p][phase] * v[p] + gamma_x[p][phase] * drive;
    v[p] = phi_vx[p][phase] * x[p] + phi_vv[p][phase] * v[p] + gamma_v[p][phase] * drive;
    x[p] = position;
    if (x[p] > setting[p][STOP_M] || x[p] < -setting[p][STOP_M]) begin
      x[p] = x[p] > 0.0 ? setting[p][STOP_M] : -setting[p][STOP_M];
      v[p] = 0.0;
      stop_hits[p]++;
    end
  endtask

  function automatic real limit(input real value, input real bound);
    return value > bound ? bound : value < -bound ? -bound : value;
  endfunction

  // one period of part p; held is the bit register, fire is set when its pulse is applied
  task automatic period(input int p, input logic held, input logic fire, input logic fb_en,
                        input logic [6:0] cint, input logic [3:0] cfb, output logic decision);
    real a, bit_sign, bridge, capacitance, sense, dterm, direct, next, threshold, chop;

    a = acceleration(p, cycle[p]) * G0;
    bit_sign = held ? 1.0 : -1.0;

    // sense half
    for (int phase = DUMP; phase <= SENSE; phase++) advance(p, phase, a);
    bridge = 2.0 * dcdx[p] * x[p] + setting[p][BRIDGE_OFFSET_F];
    if (setting[p][ELECTRONIC_UG] > 0.0)
      bridge += electronic_sigma_f[p] * gaussian(p, ELECTRONIC);
    advance(p, SAMPLED, a);
    advance(p, RELEASE, a);

    // front end, fe_p - fe_n, with its finite gain
    capacitance = c_int(p, int'(cint));
    fe[p] = -bridge * setting[p][VDD] * setting[p][FE_GAIN_SCALE]
            / (capacitance + (capacitance + fe_load_f[p]) / fe_gain[p]);
    sense = -fe[p];

    // integrator1, chopped, with d on the change of bit (on the bit itself with the loop open)
    chop = cycle[p] % 2 != 0 ? -1.0 : 1.0;
    dterm = fb_en ? bit_sign - (previous_bit[p] ? 1.0 : -1.0) : bit_sign;
    next = leak1[p] * o1[p] + scale1[p] * (coefficient_a[p] * sense - coefficient_d[p] * dterm + chop * offset1[p]);
    o1[p] = limit(next, clip[p]);
    if (o1[p] != next) clips1[p]++;

    // integrator2
    if (int'(cfb) != code2[p]) leak_integrator2(p, int'(cfb));
    direct = fb_en || setting[p][C_PATH_OPEN] != 0.0 ? coefficient_c[p] * sense : 0.0;
    next = leak2[p] * o2[p]
           + scale2[p] * (coefficient_b[p] * o1[p] + direct - e_coefficient(p, int'(cfb)) * bit_sign + offset2[p]);
    o2[p] = limit(next, clip[p]);
    if (o2[p] != next) clips2[p]++;

    // comparator, hysteresis around its last decision
    threshold = (last_decision[p] ? -0.5 : 0.5) * setting[p][CMP_HYSTERESIS_V];
    decision = o2[p] + setting[p][CMP_OFFSET_V] > threshold;
    last_decision[p] = decision;

    // feedback half: a held 1 pulls towards stator_n
    if (fire) advance(p, FEEDBACK, a - bit_sign * a_peak[p]);
    else advance(p, COAST, a);

    previous_bit[p] = held;
    cycle[p]++;
  endtask

endmodule
