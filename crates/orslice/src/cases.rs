//! Rule test cases (written by the rule-case helper).

use rules::RuleTable;
use views::Checked;

pub struct Case {
    pub rule: String,
    pub violates: bool,
    pub cell: Checked,
}

pub fn rule_cases(_t: &RuleTable) -> Result<Vec<Case>, String> {
    Err("rule cases not written yet".into())
}
