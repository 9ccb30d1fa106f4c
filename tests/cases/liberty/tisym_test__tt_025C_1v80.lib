/* made-up library for tests/test_kit_compare.py; its numbers come from no simulation */
library ("tisym_test__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("tc_buf") {
        leakage_power () {
            value : 0.0024000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0026000000;
            when : "A";
        }
        area : 5.4400000000;
        cell_leakage_power : 0.0025000000;
        pin ("A") {
            capacitance : 0.0025000000;
            direction : "input";
            fall_capacitance : 0.0024000000;
            max_transition : 1.5000000000;
            rise_capacitance : 0.0026000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                related_pin : "A";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300151000");
                    values("0.0082300000, 0.0070852000, 0.0041929000, -0.0031141000, -0.0215745000, -0.0682134000, -0.1860427000", \
                        "0.0082039000, 0.0070591000, 0.0041668000, -0.0031402000, -0.0216007000, -0.0682396000, -0.1860688000", \
                        "0.0081437000, 0.0069989000, 0.0041067000, -0.0032003000, -0.0216608000, -0.0682997000, -0.1861289000", \
                        "0.0080051000, 0.0068602000, 0.0039680000, 0.0040000000, -0.0217995000, -0.0684384000, -0.1862676000", \
                        "0.0076854000, 0.0065406000, 0.0036483000, -0.0036587000, -0.0221192000, -0.0687581000, -0.1865873000", \
                        "0.0069485000, 0.0058037000, 0.0029115000, -0.0043956000, -0.0228560000, -0.0694949000, -0.1873241000", \
                        "0.0052500000, 0.0041052000, 0.0012129000, -0.0060941000, -0.0245546000, -0.0711934000, -0.1890226000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300151000");
                    values("0.0048300000, 0.0060511000, 0.0091362000, 0.0169304000, 0.0366215000, 0.0863697000, 0.2120542000", \
                        "0.0048692000, 0.0060903000, 0.0091753000, 0.0169695000, 0.0366607000, 0.0864088000, 0.2120933000", \
                        "0.0049594000, 0.0061805000, 0.0092656000, 0.0170598000, 0.0367509000, 0.0864991000, 0.2121836000", \
                        "0.0051674000, 0.0063886000, 0.0094736000, 0.0200000000, 0.0369589000, 0.0867071000, 0.2123916000", \
                        "0.0056469000, 0.0068681000, 0.0099531000, 0.0177473000, 0.0374385000, 0.0871866000, 0.2128711000", \
                        "0.0067522000, 0.0079734000, 0.0110584000, 0.0188526000, 0.0385437000, 0.0882919000, 0.2139764000", \
                        "0.0093000000, 0.0105211000, 0.0136062000, 0.0214004000, 0.0410915000, 0.0908397000, 0.2165242000");
                }
            }
            max_capacitance : 0.1300151000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300151000");
                    values("0.0399500000, 0.0429265000, 0.0504463000, 0.0694446000, 0.1174418000, 0.2387030000, 0.5450589000", \
                        "0.0438652000, 0.0468417000, 0.0543615000, 0.0733598000, 0.1213570000, 0.2426182000, 0.5489741000", \
                        "0.0528899000, 0.0558664000, 0.0633862000, 0.0823845000, 0.1303817000, 0.2516428000, 0.5579988000", \
                        "0.0736922000, 0.0766687000, 0.0841885000, 0.1500000000, 0.1511840000, 0.2724452000, 0.5788011000", \
                        "0.1216433000, 0.1246198000, 0.1321396000, 0.1511379000, 0.1991351000, 0.3203963000, 0.6267522000", \
                        "0.2321729000, 0.2351494000, 0.2426692000, 0.2616675000, 0.3096647000, 0.4309259000, 0.7372818000", \
                        "0.4869500000, 0.4899265000, 0.4974463000, 0.5164446000, 0.5644418000, 0.6857030000, 0.9920589000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300151000");
                    values("0.0357500000, 0.0391844000, 0.0478612000, 0.0697822000, 0.1251637000, 0.2650804000, 0.6185679000", \
                        "0.0403177000, 0.0437522000, 0.0524289000, 0.0743499000, 0.1297314000, 0.2696481000, 0.6231357000", \
                        "0.0508465000, 0.0542810000, 0.0629577000, 0.0848788000, 0.1402602000, 0.2801769000, 0.6336645000", \
                        "0.0751159000, 0.0785503000, 0.0872271000, 0.1800000000, 0.1645295000, 0.3044463000, 0.6579339000", \
                        "0.1310588000, 0.1344933000, 0.1431700000, 0.1650911000, 0.2204725000, 0.3603892000, 0.7138768000", \
                        "0.2600100000, 0.2634445000, 0.2721212000, 0.2940423000, 0.3494237000, 0.4893404000, 0.8428280000", \
                        "0.5572500000, 0.5606844000, 0.5693612000, 0.5912822000, 0.6466636000, 0.7865803000, 1.1400679000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300151000");
                    values("0.0154000000, 0.0193687000, 0.0293951000, 0.0547261000, 0.1187224000, 0.2804040000, 0.6888785000", \
                        "0.0164440000, 0.0204127000, 0.0304392000, 0.0557702000, 0.1197665000, 0.2814480000, 0.6899226000", \
                        "0.0188506000, 0.0228193000, 0.0328458000, 0.0581768000, 0.1221731000, 0.2838546000, 0.6923292000", \
                        "0.0243979000, 0.0283666000, 0.0383930000, 0.0800000000, 0.1277204000, 0.2894019000, 0.6978764000", \
                        "0.0371849000, 0.0411536000, 0.0511800000, 0.0765110000, 0.1405073000, 0.3021888000, 0.7106634000", \
                        "0.0666594000, 0.0706281000, 0.0806546000, 0.1059856000, 0.1699819000, 0.3316634000, 0.7401380000", \
                        "0.1346000000, 0.1385687000, 0.1485951000, 0.1739261000, 0.2379224000, 0.3996040000, 0.8080785000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300151000");
                    values("0.0232000000, 0.0296110000, 0.0458075000, 0.0867268000, 0.1901055000, 0.4512833000, 1.1111268000", \
                        "0.0245051000, 0.0309160000, 0.0471126000, 0.0880319000, 0.1914105000, 0.4525884000, 1.1124319000", \
                        "0.0275133000, 0.0339243000, 0.0501208000, 0.0910401000, 0.1944188000, 0.4555966000, 1.1154401000", \
                        "0.0344474000, 0.0408584000, 0.0570549000, 0.1200000000, 0.2013529000, 0.4625307000, 1.1223742000", \
                        "0.0504311000, 0.0568421000, 0.0730386000, 0.1139579000, 0.2173366000, 0.4785144000, 1.1383579000", \
                        "0.0872743000, 0.0936853000, 0.1098818000, 0.1508011000, 0.2541798000, 0.5153576000, 1.1752011000", \
                        "0.1722000000, 0.1786110000, 0.1948075000, 0.2357268000, 0.3391055000, 0.6002833000, 1.2601268000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
